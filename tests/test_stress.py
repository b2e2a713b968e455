# Stress-check generator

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
