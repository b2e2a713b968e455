# Stress-check generator

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stress  # noqa: E402

CELLS = """* cells
.subckt pair ip in op on vbn vcc vss
xq1 on ip e vss npn13G2 Nx=1
xq2 op in e vss npn13G2 Nx=1
xm1 e vbn vss vss sg13_lv_nmos w=10u l=2.5u
xr1 vcc op vss rppd w=2u l=2u
.ends pair
.subckt top a b y z vbn vcc vss
xp1 a b m n vbn vcc vss pair
xp2 m n y z vbn vcc vss pair
.ends top
"""


def expand(folder, text, top="top"):
    (folder / "cells.sp").write_text(text)
    cells = stress.read_subcircuits(folder)
    ports = cells[top]["ports"]
    found = []
    stress.expand(cells, top, "xdut", dict(zip(ports, ["a", "b", "y", "z", "vbn", "vcc", "0"])), found)
    return found


def test_devices_map_through_two_levels(tmp_path):
    found = expand(tmp_path, CELLS)
    hbts = sorted((high, low) for kind, _, high, low in found if kind == "hbt")
    assert hbts == [("xdut.m", "xdut.xp1.e"), ("xdut.n", "xdut.xp1.e"), ("y", "xdut.xp2.e"), ("z", "xdut.xp2.e")]
    mos = [(high, low) for kind, _, high, low in found if kind == "lvnmos"]
    assert mos == [("xdut.xp1.e", "0"), ("xdut.xp2.e", "0")]


def test_collector_and_emitter_are_not_swapped(tmp_path):
    found = expand(tmp_path, CELLS)
    first = next(f for f in found if f[1] == "xdut.xp1.xq1")
    assert first[2:] == ("xdut.n", "xdut.xp1.e")


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(SystemExit):
        expand(tmp_path, CELLS.replace("rppd", "mystery"))


def test_port_count_mismatch_fails(tmp_path):
    with pytest.raises(SystemExit):
        expand(tmp_path, CELLS.replace("xp2 m n y z vbn vcc vss pair", "xp2 m n y z vcc vss pair"))


ROOT = Path(__file__).resolve().parent.parent
PORTS = "vinp vinn vrt vrb ckp ckn ibias g0p g0n g1p g1n g2p g2n g3p g3n clkoutp clkoutn vcc 0"


def test_drawn_cells_get_the_extracted_names(tmp_path, extracted_nets):
    # every probe inside the drawn front end names a net of that netlist
    out = tmp_path / "stress" / "malva"
    subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py"), "--top", "malva", "--instance", "xdut",
                    "--nodes", PORTS, "--out", str(out)], check=True)
    written = set()
    for path in (out, out.with_suffix(".inc")):
        written.update(re.findall(r"v\((xdut\.xfe\.[^)\s]+)\)", path.read_text()))
    assert written, "no probe inside the front end"
    missing = sorted(name for name in written if name.removeprefix("xdut.xfe.") not in extracted_nets)
    assert not missing, f"{len(missing)} probes name no extracted net: {missing[:5]}"


def test_a_drawn_cell_flattens_its_inner_names(tmp_path):
    wrapped = CELLS + ".subckt outer a b y z vbn vcc vss\nxt a b y z vbn vcc vss top\n.ends outer\n"
    (tmp_path / "cells.sp").write_text(wrapped)
    cells = stress.read_subcircuits(tmp_path)
    found = []
    stress.expand(cells, "outer", "xdut", dict(zip(cells["outer"]["ports"], ["a", "b", "y", "z", "vbn", "vcc", "0"])), found, {"top"})
    hbts = sorted((high, low) for kind, _, high, low in found if kind == "hbt")
    assert hbts == [("xdut.xt.m", "xdut.xt.xp1_e"), ("xdut.xt.n", "xdut.xt.xp1_e"), ("y", "xdut.xt.xp2_e"), ("z", "xdut.xt.xp2_e")]
