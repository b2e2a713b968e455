# Decks of the model bench

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402


def test_flatten_joins_the_levels_inside_a_drawn_instance():
    text = "v(xfe.xp1.cp) v(xfe.bufp) v(xcmp.m1p) v(xfe.xin.xq.t) v(xfex.a.b)"
    assert model_bench.flatten(text, ["xfe"]) == "v(xfe.xp1_cp) v(xfe.bufp) v(xcmp.m1p) v(xfe.xin_xq_t) v(xfex.a.b)"


def test_each_sampler_takes_its_own_branch():
    nets = model_bench.sampler_clock_nets(model_bench.fixture_text())
    assert nets[:8] == [("c1n", "c1p")] * 8
    assert nets[8:] == [("c2n", "c2p")] * 7


def test_the_clock_starts_only_after_the_held_ramps():
    text = model_bench.fixture_text()
    start = float(re.search(r"vckp ckpx 0 pulse\(\S+ \S+ (\S+)", text)[1])
    assert model_bench.FAST_FALL + model_bench.FAST_TIME < start < model_bench.CLOCK_EDGE < model_bench.STOP
    assert model_bench.RAMP[1] < model_bench.FAST_RISE


def test_every_inner_name_is_an_extracted_net(extracted_nets):
    # every name inside the drawn front end, in probes and nodesets
    deck = model_bench.front_deck("header.spice", "cells.spice", model_bench.STOP)
    written = set(re.findall(r"v\(xfe\.([^)\s]+)\)", deck))
    assert {"bufp", "bufn", "r1", "r15", "xp1_cp", "xp15_cn"} <= written
    missing = sorted(name for name in written if name not in extracted_nets)
    assert not missing, f"{len(missing)} names match no extracted net: {missing[:5]}"


def test_the_clocked_ramps_cross_full_scale_both_ways():
    print("model bench: clocked ramps of 20 mV a cycle from -0.44 to 0.44 V and back, after the clock edge")
    deck = model_bench.front_deck("header.spice", "cells.spice", model_bench.STOP)
    numbers = [float(value) for value in re.search(r"vd dpos 0 pwl\(([^)]*)\)", deck)[1].split()]
    times, levels = np.array(numbers[::2]), np.array(numbers[1::2])
    at = lambda instant: levels[np.argmin(np.abs(times - instant))]
    assert at(model_bench.CLOCKED_RISE) == -0.44 and at(model_bench.CLOCKED_TOP) == 0.44
    assert at(model_bench.CLOCKED_FALL) == 0.44 and at(model_bench.CLOCKED_END) == -0.44
    step = 0.88 / (model_bench.CLOCKED_TOP - model_bench.CLOCKED_RISE) * model_bench.PERIOD
    assert step == pytest.approx(0.02, rel=1e-6)
    assert model_bench.CLOCK_EDGE < model_bench.CLOCKED_RISE - 0.5e-9
    assert model_bench.CLOCKED_END < model_bench.STOP
