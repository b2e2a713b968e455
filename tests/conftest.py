# Shared fixtures

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def extracted_nets(tmp_path_factory):
    """Nets of the front end as signoff extracts it for the benches."""
    folder = tmp_path_factory.mktemp("extracted")
    print("tests: building and extracting the front end", flush=True)
    subprocess.run(["make", "-s", "layout"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/malva.toml", "frontend", "--to", str(folder)], cwd=ROOT, check=True)
    nets = set()
    for line in (folder / "frontend.spice").read_text().lower().splitlines():
        words = line.split()
        if words and words[0][0] in "xcrq" and not words[0].startswith("rfloat"):
            nets.update(word for word in words[1:] if "=" not in word)
    return nets
