# Decks of the model bench

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402
import regeneration  # noqa: E402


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
    assert model_bench.FAST_RAMPS[-1][1][1] < start < model_bench.CLOCK_EDGE < model_bench.STOP
    assert model_bench.RAMP[1] < model_bench.FAST_RAMPS[0][0][0]


def test_every_inner_name_is_an_extracted_net(extracted_nets):
    # every name inside the drawn front end, in probes and nodesets
    deck = model_bench.front_deck("header.spice", "cells.spice", model_bench.STOP)
    written = set(re.findall(r"v\(xfe\.([^)\s]+)\)", deck))
    assert {"bufp", "bufn", "r1", "r15", "xp1_cp", "xp15_cn"} <= written
    missing = sorted(name for name in written if name not in extracted_nets)
    assert not missing, f"{len(missing)} names match no extracted net: {missing[:5]}"


def test_the_clocked_ramps_cross_full_scale_both_ways():
    print("model bench: clocked ramps of 40 mV of EMF a cycle from -0.48 to 0.48 V and back, after the clock edge")
    deck = model_bench.front_deck("header.spice", "cells.spice", model_bench.STOP)
    numbers = [float(value) for value in re.search(r"vd dpos 0 pwl\(([^)]*)\)", deck)[1].split()]
    times, levels = np.array(numbers[::2]), np.array(numbers[1::2])
    at = lambda instant: levels[np.argmin(np.abs(times - instant))]
    assert at(model_bench.CLOCKED_RISE) == -0.48 and at(model_bench.CLOCKED_TOP) == 0.48
    assert at(model_bench.CLOCKED_FALL) == 0.48 and at(model_bench.CLOCKED_END) == -0.48
    step = 0.96 / (model_bench.CLOCKED_TOP - model_bench.CLOCKED_RISE) * model_bench.PERIOD
    assert step == pytest.approx(0.04, rel=1e-6)
    assert model_bench.CLOCK_EDGE < model_bench.CLOCKED_RISE - 0.5e-9
    assert model_bench.CLOCKED_END < model_bench.STOP


def test_regeneration_deck_loads_each_clock_branch_as_the_row_does():
    print("cells of the regeneration deck and the clock pairs on each branch")
    deck = regeneration.deck("header.spice", "cells.spice")
    cells = set(model_bench_cells())
    pairs = {}
    for words in (line.split() for line in deck.splitlines()):
        if not words or not words[0].startswith("x") or {"npn13G2", "sg13_lv_nmos"} & set(words):
            continue
        model, count = words[-1], 1
        if words[-2] == "clockload":
            count = int(words[-1].removeprefix("nx="))
        elif model in ("sampler", "latch"):
            assert model in cells
            key = (words[3], words[4])
            pairs[key] = pairs.get(key, 0) + count
            continue
        else:
            assert model in cells, f"{words[0]} is a {model}, which the model bench does not list"
            continue
        key = (words[1], words[2])
        pairs[key] = pairs.get(key, 0) + count
    assert pairs[("c1n", "c1p")] == 8 and pairs[("c2n", "c2p")] == 7
    assert pairs.get(("c3p", "c3n"), 0) + pairs.get(("c3n", "c3p"), 0) == 15
    assert pairs[("c4n", "c4p")] == 16 and pairs[("c4p", "c4n")] == 10
    assert pairs[("c5p", "c5n")] + pairs[("c5n", "c5p")] == 2


def model_bench_cells():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "malva.toml").read_text())
    return next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")


def test_the_fast_ramps_run_at_three_rising_slopes_before_the_clock():
    print("model bench: fast ramps up and down at three slopes, all before the clock starts")
    deck = model_bench.front_deck("header.spice", "cells.spice", model_bench.STOP)
    numbers = [float(value) for value in re.search(r"vd dpos 0 pwl\(([^)]*)\)", deck)[1].split()]
    times, levels = np.array(numbers[::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert list(model_bench.FAST_SLOPES) == sorted(model_bench.FAST_SLOPES)
    for slope, (rise, fall) in zip(model_bench.FAST_SLOPES, model_bench.FAST_RAMPS):
        for (start, end, rising) in (rise, fall):
            first, last = np.interp([start, end], times, levels)
            assert (first, last) == pytest.approx((-0.7, 0.7) if rising else (0.7, -0.7), abs=1e-6)
            assert abs(last - first) / (end - start) == pytest.approx(slope, rel=1e-6)
    assert model_bench.FAST_RAMPS[-1][1][1] + 100e-12 < model_bench.CLOCK_START
