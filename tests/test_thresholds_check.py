# Thresholds checker

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import thresholds_check as check  # noqa: E402


def test_sized_tail_vdsat_comes_from_the_table():
    assert check.sized_tail_vdsat() == pytest.approx(0.162, abs=1e-9)


def test_tail_drain_is_read(tmp_path):
    (tmp_path / "tail_drain.txt").write_text("tail_drain = 4.4420000000e-01\n")
    assert check.tail_drain(tmp_path) == pytest.approx(0.4442, abs=1e-12)


@pytest.mark.parametrize("text", ["", "tail_drain = nan\n", "tail_drain = 0.4\nextra = 1\n", "drain = 0.4\n"])
def test_bad_tail_drain_is_rejected(tmp_path, text):
    (tmp_path / "tail_drain.txt").write_text(text)
    with pytest.raises(ValueError):
        check.tail_drain(tmp_path)


def test_missing_tail_drain_is_rejected(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        check.tail_drain(tmp_path)
