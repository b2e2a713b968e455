# Sizing rules on the committed tables

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import size  # noqa: E402
import sweep  # noqa: E402


def test_every_rule_holds_on_the_committed_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "OUTPUT", tmp_path / "sizes.csv")
    assert size.main() == 0
    assert (tmp_path / "sizes.csv").read_text() == size.HERE.joinpath("sizes.csv").read_text()


def test_the_lv_unit_knee_meets_the_rule():
    table = size.Table("nmos_lv")
    vdsat, _ = table.at("id_ua", size.UNIT_CURRENT * 1e6, "vdsat_v")
    assert vdsat <= size.VDSAT_TARGET + size.VDSAT_MARGIN


def knee_curve(slope):
    drains = [0.6 * step / 300 for step in range(301)]
    return drains, [(1 + slope * v) * (1 - math.exp(-v / 0.05)) for v in drains]


def test_saturation_voltage_is_the_knee_whatever_the_output_slope():
    knee = 0.05 * math.log(20)
    for slope in (0.0, 0.15, 0.3):
        drains, currents = knee_curve(slope)
        vdsat, fitted = sweep.saturation_voltage(drains, currents, "curve")
        assert vdsat == pytest.approx(knee, abs=2e-3)
        assert fitted == pytest.approx(slope, abs=1e-3)
