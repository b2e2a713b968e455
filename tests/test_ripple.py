# Clocked supply ripple

import numpy as np
import pytest

from malva_measure.ripple import clocked_ripple_shift

PERIOD = 200e-12
READ_DELAY = 5e-12
HIGH = (1e-9, 2.6e-9)
LOW = (2.6e-9, 4.2e-9)
RIPPLE_START = 4.2e-9
CYCLES = 50
RIPPLE_PERIOD = CYCLES * PERIOD


def synthetic_record(gain=3.0, threshold=1e-3, shift=lambda phase: 0.4e-3 * np.sin(phase), drift=0.0):
    """A clocked sampler whose reading is gain times the overdrive, with a moving threshold."""
    time = np.arange(0, 15e-9, 1e-12)
    clock = np.cos(2 * np.pi * (time - 30e-12) / PERIOD)
    pins = np.where(time < LOW[0], threshold + 9e-3, threshold + 5e-3)
    phase = 2 * np.pi * (time - RIPPLE_START) / RIPPLE_PERIOD
    moved = threshold + np.where((time >= RIPPLE_START) & (time <= RIPPLE_START + RIPPLE_PERIOD + 0.5e-9), shift(phase), 0.0)
    moved = moved + drift * np.clip(time - RIPPLE_START, 0, None)
    sampler = gain * (pins - moved)
    return time, pins, sampler, clock


def measure(record, **changes):
    time, pins, sampler, clock = record
    arguments = dict(read_delay=READ_DELAY, high=HIGH, low=LOW, ripple_start=RIPPLE_START, cycles=CYCLES)
    arguments.update(changes)
    return clocked_ripple_shift(time, pins, sampler, clock, **arguments)


def test_known_gain_and_shift():
    print("ripple: sampler of gain 3 whose threshold moves 0.4 mV peak")
    result = measure(synthetic_record())
    assert result.gain == pytest.approx(3.0, rel=1e-3)
    assert result.shift_v == pytest.approx(0.4e-3, rel=0.02)
    assert result.movement_v.size == CYCLES + 1


def test_movement_keeps_its_sign():
    print("ripple: a threshold that rises first moves up at the first quarter")
    result = measure(synthetic_record())
    assert result.movement_v[CYCLES // 4] == pytest.approx(0.4e-3, rel=0.02)
    assert result.movement_v[3 * CYCLES // 4] == pytest.approx(-0.4e-3, rel=0.02)


def test_gain_does_not_scale_the_shift():
    print("ripple: the same threshold movement read through a gain twice as high")
    low, high = measure(synthetic_record(gain=3.0)), measure(synthetic_record(gain=6.0))
    assert high.gain == pytest.approx(2 * low.gain, rel=1e-3)
    assert high.shift_v == pytest.approx(low.shift_v, rel=1e-3)


def test_drift_is_taken_out():
    print("ripple: a slow drift of 0.05 mV/ns under the ripple")
    result = measure(synthetic_record(drift=0.05e-3 / 1e-9))
    assert result.shift_v == pytest.approx(0.4e-3, rel=0.02)


@pytest.mark.parametrize("up, down", [(0.6e-3, 0.2e-3), (0.2e-3, 0.6e-3)])
def test_larger_side_wins_in_both_orders(up, down):
    print(f"ripple: peaks of {up * 1e3:.1f} mV up and {down * 1e3:.1f} mV down")

    def shift(phase):
        return np.where(np.sin(phase) > 0, up, down) * np.sin(phase)

    result = measure(synthetic_record(shift=shift))
    assert result.shift_v == pytest.approx(max(up, down), rel=0.02)


def test_reading_below_zero_fails():
    print("ripple: a threshold that moves past the held level")
    with pytest.raises(ValueError, match="readings at or below zero"):
        measure(synthetic_record(shift=lambda phase: 6e-3 * np.sin(phase)))


def test_level_below_threshold_fails():
    print("ripple: levels that sit under the threshold")
    time, pins, sampler, clock = synthetic_record()
    with pytest.raises(ValueError, match="not above the threshold"):
        measure((time, pins, sampler - 3 * 20e-3, clock))


def test_inverted_sampler_fails():
    print("ripple: an inverted sampler output")
    time, pins, sampler, clock = synthetic_record()
    with pytest.raises(ValueError, match="not above the threshold"):
        clocked_ripple_shift(time, pins, -sampler, clock, READ_DELAY, HIGH, LOW, RIPPLE_START, CYCLES)


def test_missing_and_garbled_input_fails():
    print("ripple: short record, missing holds, swapped levels and a NaN")
    time, pins, sampler, clock = synthetic_record()
    with pytest.raises(ValueError, match="holds after"):
        measure((time[:8000], pins[:8000], sampler[:8000], clock[:8000]))
    with pytest.raises(ValueError, match="holds between"):
        measure(synthetic_record(), high=(0.95e-9, 1.05e-9))
    with pytest.raises(ValueError, match="high level"):
        measure(synthetic_record(), high=LOW, low=HIGH)
    with pytest.raises(ValueError, match="differ in length"):
        measure((time, pins[:-1], sampler, clock))
    with pytest.raises(ValueError, match="empty"):
        measure((time[:0], pins[:0], sampler[:0], clock[:0]))
    with pytest.raises(ValueError, match="0 holds between"):
        measure((time, pins, sampler, np.ones_like(clock)))
    sampler = sampler.copy()
    sampler[5000] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure((time, pins, sampler, clock))
