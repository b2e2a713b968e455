# Decks of the clocked ripple bench

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ripple_clocked  # noqa: E402

THRESHOLDS = {8: 0.5e-3, 1: -177e-3, 15: 177e-3}


def test_both_clock_pins_start_early():
    print("ripple bench: clock sources start at CLOCK_START")
    text = ripple_clocked.clocked_fixture()
    starts = re.findall(r"vck[pn] ck[pn]x 0 pulse\(\S+ \S+ (\S+)", text)
    assert [float(start) for start in starts] == [ripple_clocked.CLOCK_START] * 2


def test_levels_sit_above_each_threshold():
    print("ripple bench: both gain levels above the threshold, ripple at the low one")
    share = 0.49
    emf, ripple, windows, stop = ripple_clocked.clocked_schedule(THRESHOLDS, share)
    times, values = np.array(emf).T
    for comparator, (high, low, ripple_start) in windows.items():
        level_high = np.interp(high[1] - 1e-12, times, values) * share
        level_low = np.interp(ripple_start + 5e-9, times, values) * share
        assert abs(level_high - THRESHOLDS[comparator] - ripple_clocked.HIGH_ABOVE) < 1e-9
        assert abs(level_low - THRESHOLDS[comparator] - ripple_clocked.LOW_ABOVE) < 1e-9
    assert stop > max(start for _, _, start in windows.values()) + 10e-9


def test_ripple_runs_one_period_past_each_start():
    print("ripple bench: 20 mVpp at 100 MHz from each start until after the 51st hold")
    emf, ripple, windows, stop = ripple_clocked.clocked_schedule(THRESHOLDS, 0.49)
    times, values = np.array(ripple).T
    assert np.all(np.diff(times) > 0)
    for _, low, start in windows.values():
        assert np.interp(low[1] - 0.1e-9, times, values) == 0
        assert abs(np.interp(start + 2.5e-9, times, values) - 0.01) < 1e-9
        assert abs(np.interp(start + 7.5e-9, times, values) + 0.01) < 1e-9
        last_hold = start + (ripple_clocked.RIPPLE_CYCLES + 1) * ripple_clocked.PERIOD
        expected = 0.01 * np.sin(2 * np.pi * 100e6 * (last_hold - start))
        assert abs(np.interp(last_hold, times, values) - expected) < 1e-5
