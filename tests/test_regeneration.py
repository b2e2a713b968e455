# Regeneration time constant from decision times

import sys
from pathlib import Path

import numpy as np
import pytest

from malva_measure.regeneration import decision_level, decision_time, hold_edge, regeneration, slope

TAU_ABOVE = 6e-12
TAU_BELOW = 9e-12
GAIN = 4.0
SWING = 0.3
EDGE = 100e-12
EDGE_LENGTH = 20e-12


def record(overdrive, tau, sign=1):
    """Clock and output of a cell that holds at EDGE and grows exp(t / tau) from GAIN x overdrive to SWING."""
    time = np.arange(0, 400e-12, 0.25e-12)
    clock = 0.4 * np.clip((time - EDGE + EDGE_LENGTH / 2) / EDGE_LENGTH, 0, 1) - 0.2
    grown = GAIN * overdrive * np.exp(np.clip(time - EDGE, 0, None) / tau)
    out = sign * SWING * np.tanh(grown / SWING)
    return time, clock, out


def times(tau, sign, overdrives):
    time, _, out = record(max(overdrives), tau, sign)
    level = decision_level(time, out, EDGE, 390e-12, sign, 0.5)
    found = {}
    for overdrive in overdrives:
        time, clock, out = record(overdrive, tau, sign)
        edge, settled = hold_edge(time, clock, True, 50e-12, 150e-12)
        found[overdrive] = decision_time(time, out, edge, settled, 390e-12, level, sign)
    return found


def test_hold_edge_is_the_middle_of_the_clock_edge():
    print("hold edge of a 20 ps clock ramp")
    time, clock, _ = record(1e-3, TAU_ABOVE)
    edge, settled = hold_edge(time, clock, True, 50e-12, 150e-12)
    assert edge == pytest.approx(EDGE, abs=0.1e-12)
    assert settled == pytest.approx(EDGE + 0.45 * EDGE_LENGTH, abs=0.2e-12)
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        hold_edge(time, -clock, True, 50e-12, 150e-12)


def test_decision_time_of_an_exponential():
    print("decision time of a known growth, either side")
    for sign in (1, -1):
        time, clock, out = record(1e-4, TAU_ABOVE, sign)
        level = decision_level(time, out, EDGE, 390e-12, sign, 0.5)
        assert level == pytest.approx(0.5 * SWING, rel=1e-6)
        found = decision_time(time, out, EDGE, EDGE + 10e-12, 390e-12, level, sign)
        expected = TAU_ABOVE * np.log(SWING * np.arctanh(0.5) / (GAIN * 1e-4))
        assert found == pytest.approx(expected, rel=1e-3)
        with pytest.raises(ValueError, match="side"):
            decision_level(time, out, EDGE, 390e-12, -sign, 0.5)


def test_level_of_a_small_overdrive_stays_that_of_the_largest():
    print("a decision that has not settled by the end of its window is timed at the common level")
    time, clock, out = record(1e-10, TAU_ABOVE)
    edge, settled = hold_edge(time, clock, True, 50e-12, 150e-12)
    with pytest.raises(ValueError, match="too small"):
        decision_time(time, out, edge, settled, 200e-12, 0.5 * SWING, 1)
    own = decision_level(time, out, EDGE, 200e-12, 1, 0.5)
    assert own < 0.1 * 0.5 * SWING
    assert decision_time(time, out, edge, settled, 200e-12, own, 1) > 90e-12


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_both_sides_in_both_orders(order):
    print("tau of each side of the balance point, either side first")
    overdrives = [1e-5, 3e-5, 1e-4, 3e-4]
    taus = {1: TAU_ABOVE, -1: TAU_BELOW}
    first, second = (times(taus[sign], sign, overdrives) for sign in order)
    above, below = (first, second) if order[0] == 1 else (second, first)
    found = regeneration(above, below)
    assert found.tau_above_s == pytest.approx(TAU_ABOVE, rel=0.01)
    assert found.tau_below_s == pytest.approx(TAU_BELOW, rel=0.01)
    assert found.tau_s == pytest.approx(7.5e-12, rel=0.01)
    assert found.difference == pytest.approx(0.4, rel=0.02)


def test_large_overdrive_is_refused():
    print("a decision inside the clock edge")
    time, clock, out = record(20e-3, TAU_ABOVE)
    edge, settled = hold_edge(time, clock, True, 50e-12, 150e-12)
    with pytest.raises(ValueError, match="too large"):
        decision_time(time, out, edge, settled, 390e-12, 0.5 * SWING, 1)


def test_garbled_and_short_records_fail():
    print("garbled, short and too few records")
    time, clock, out = record(1e-4, TAU_ABOVE)
    garbled = out.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        decision_time(time, garbled, EDGE, EDGE + 10e-12, 390e-12, 0.5 * SWING, 1)
    with pytest.raises(ValueError, match="garbled"):
        decision_level(time, garbled, EDGE, 390e-12, 1, 0.5)
    with pytest.raises(ValueError, match="garbled"):
        decision_time(time[::-1], out, EDGE, EDGE + 10e-12, 390e-12, 0.5 * SWING, 1)
    with pytest.raises(ValueError, match="span"):
        decision_time(time[:600], out[:600], EDGE, EDGE + 10e-12, 390e-12, 0.5 * SWING, 1)
    with pytest.raises(ValueError, match="three or more"):
        slope([1e-4, 2e-4], [1e-11, 0.9e-11])
    with pytest.raises(ValueError, match="does not fall"):
        slope([1e-4, 2e-4, 4e-4], [1e-11, 1.1e-11, 1.2e-11])


# The regeneration deck's records and log

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import regeneration as bench  # noqa: E402

CELL_EDGE = 80e-12
TAUS = {("sampler", "above"): 12e-12, ("sampler", "below"): 13e-12,
        ("latch", "above"): 18e-12, ("latch", "below"): 17e-12}


def write_records(folder, taus, garble=None, swing=SWING):
    """Records of the deck with cells that hold at CELL_EDGE and grow with the given time constants."""
    time = np.arange(0, bench.STOP, 0.25e-12)
    clock = 0.8 * np.clip((time - CELL_EDGE + EDGE_LENGTH / 2) / EDGE_LENGTH, 0, 1) - 0.4
    for side, sign in (("above", 1), ("below", -1)):
        for index in range(len(bench.OVERDRIVES_V["sampler"])):
            waves = {name: np.zeros_like(time) for name in bench.VECTORS}
            waves["sclock"] = waves["lclock"] = clock
            for cell in ("sampler", "latch"):
                overdrive = bench.OVERDRIVES_V[cell][index]
                grown = GAIN * overdrive * np.exp(np.clip(time - CELL_EDGE, 0, None) / taus[cell, side])
                waves[cell] = sign * swing * np.tanh(grown / swing)
            columns = np.column_stack([column for name in bench.VECTORS for column in (time, waves[name])])
            lines = [" ".join(f"{value:.9e}" for value in row) for row in columns]
            if garble == (side, index):
                lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
            (folder / f"{side}{index}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("swap", [False, True])
def test_deck_records_give_each_side_its_own_tau(tmp_path, swap):
    print("the deck's records with unequal sides, either way round")
    taus = {(cell, {"above": "below", "below": "above"}[side] if swap else side): tau
            for (cell, side), tau in TAUS.items()}
    write_records(tmp_path, taus)
    found, swings, _ = bench.figures(tmp_path)
    for cell in ("sampler", "latch"):
        assert found[cell].tau_above_s == pytest.approx(taus[cell, "above"], rel=0.01)
        assert found[cell].tau_below_s == pytest.approx(taus[cell, "below"], rel=0.01)
        assert swings[cell] == pytest.approx(SWING, rel=1e-3)
    assert found["sampler"].tau_s == pytest.approx(12.5e-12, rel=0.01)
    assert found["sampler"].difference == pytest.approx(0.08, rel=0.05)


def test_garbled_or_missing_records_fail(tmp_path):
    print("a garbled record and a missing one")
    write_records(tmp_path, TAUS, garble=("below", 2))
    with pytest.raises(ValueError):
        bench.figures(tmp_path)
    write_records(tmp_path, TAUS)
    (tmp_path / "above3.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        bench.figures(tmp_path)


def test_a_cell_that_does_not_regenerate_fails(tmp_path):
    print("records of a cell stuck near balance")
    write_records(tmp_path, TAUS, swing=0.01)
    with pytest.raises(ValueError, match="swings only"):
        bench.figures(tmp_path)


def test_balance_points_from_the_log():
    print("balance points of a converged search, and logs that must fail")
    log = ("sampler_step -0.0019 0.2\nlatch_step -0.0025 -0.2\n"
           "sampler_balance_v = -0.00190677\nlatch_balance_v = -0.00251451\n"
           "sampler_bracket_v = 1.2e-07\nlatch_bracket_v = 3.8e-07\n")
    assert bench.balances(log) == (pytest.approx(-1.90677e-3), pytest.approx(-2.51451e-3))
    with pytest.raises(ValueError, match="did not print latch"):
        bench.balances(log.replace("latch_balance_v", "latch_balance"))
    with pytest.raises(ValueError, match="did not narrow"):
        bench.balances(log.replace("latch_bracket_v = 3.8e-07", "latch_bracket_v = 3.8e-05"))
    with pytest.raises(ValueError, match="did not narrow"):
        bench.balances(log.replace("sampler_bracket_v = 1.2e-07\n", ""))
    with pytest.raises(ValueError, match="outside the span"):
        bench.balances(log.replace("-0.00190677", "-0.0165"))


def test_decisions_inside_the_clock_edge_are_left_out(tmp_path):
    print("fast cells whose larger overdrives decide inside the clock edge")
    fast = {key: tau / 6 for key, tau in TAUS.items()}
    write_records(tmp_path, fast)
    found, _, times = bench.figures(tmp_path)
    for cell in ("sampler", "latch"):
        for side in ("above", "below"):
            kept = sorted(times[cell][side])
            assert 3 <= len(kept) < len(bench.OVERDRIVES_V[cell])
            assert kept == sorted(bench.OVERDRIVES_V[cell])[:len(kept)]
        assert found[cell].tau_above_s == pytest.approx(fast[cell, "above"], rel=0.02)


def test_too_few_decisions_after_the_edge_fail(tmp_path):
    print("cells so fast that fewer than three overdrives decide after the clock edge")
    write_records(tmp_path, {key: tau / 30 for key, tau in TAUS.items()})
    with pytest.raises(ValueError):
        bench.figures(tmp_path)
