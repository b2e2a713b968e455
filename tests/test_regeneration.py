# Regeneration time constant from decision times

import numpy as np
import pytest

from malva_measure.regeneration import decision_time, hold_edge, regeneration, slope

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
    found = {}
    for overdrive in overdrives:
        time, clock, out = record(overdrive, tau, sign)
        edge, settled = hold_edge(time, clock, True, 50e-12, 150e-12)
        found[overdrive], _, _ = decision_time(time, out, edge, settled, 390e-12, 0.5)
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
    print("decision time of a known growth")
    time, clock, out = record(1e-4, TAU_ABOVE)
    found, swing, side = decision_time(time, out, EDGE, EDGE + 10e-12, 390e-12, 0.5)
    expected = TAU_ABOVE * np.log(SWING * np.arctanh(0.5) / (GAIN * 1e-4))
    assert found == pytest.approx(expected, rel=1e-3)
    assert swing == pytest.approx(SWING, rel=1e-6)
    assert side == 1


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
        decision_time(time, out, edge, settled, 390e-12, 0.5)


def test_garbled_and_short_records_fail():
    print("garbled, short and too few records")
    time, clock, out = record(1e-4, TAU_ABOVE)
    garbled = out.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        decision_time(time, garbled, EDGE, EDGE + 10e-12, 390e-12, 0.5)
    with pytest.raises(ValueError, match="span"):
        decision_time(time[:600], out[:600], EDGE, EDGE + 10e-12, 390e-12, 0.5)
    with pytest.raises(ValueError, match="three or more"):
        slope([1e-4, 2e-4], [1e-11, 0.9e-11])
    with pytest.raises(ValueError, match="does not fall"):
        slope([1e-4, 2e-4, 4e-4], [1e-11, 1.1e-11, 1.2e-11])
