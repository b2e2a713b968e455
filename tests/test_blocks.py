# Block figures for the model

import numpy as np
import pytest

from malva_measure.blocks import apertures, block_figures, clocked_thresholds, crossings, pole_at

COMPARATORS = 15


def synthetic_ramp(gains=None, samplers=None, offsets=None, termination=56.0, buffer=(0.99, 2e-3)):
    """A slow ramp through a front end made of straight lines with known figures."""
    gains = np.full(COMPARATORS, 1.2) if gains is None else np.asarray(gains)
    samplers = np.zeros(COMPARATORS) if samplers is None else np.asarray(samplers)
    offsets = np.zeros(COMPARATORS) if offsets is None else np.asarray(offsets)
    emf = np.linspace(-0.44, 0.44, 801)
    pins = emf * termination / (termination + 50)
    bufd = buffer[0] * pins + buffer[1]
    k = np.arange(1, COMPARATORS + 1)
    taps = np.tile(((2 * k - 16) * 12.5e-3)[:, None], (1, pins.size))
    outputs = gains[:, None] * (bufd[None, :] - taps - offsets[:, None])
    sampler_out = 4 * (outputs - samplers[:, None])
    return emf, pins, bufd, taps, outputs, sampler_out


def composed(figures):
    return (figures.tap_difference_v + figures.preamp_offset_v + figures.sampler_offset_v / figures.preamp_gain
            - figures.buffer_offset_v) / figures.buffer_gain


def test_known_figures_come_back():
    print("blocks: straight-line front end with known figures")
    gains = np.linspace(0.8, 1.3, COMPARATORS)
    samplers = np.linspace(-2e-3, 3e-3, COMPARATORS)
    offsets = np.linspace(1e-3, -1.5e-3, COMPARATORS)
    figures = block_figures(*synthetic_ramp(gains, samplers, offsets))
    assert figures.termination_ohm == pytest.approx(56.0, rel=1e-6)
    assert figures.buffer_gain == pytest.approx(0.99, rel=1e-6)
    assert figures.buffer_offset_v == pytest.approx(2e-3, abs=1e-9)
    assert figures.preamp_gain == pytest.approx(gains, rel=1e-6)
    assert figures.preamp_offset_v == pytest.approx(offsets, abs=1e-7)
    assert figures.sampler_offset_v == pytest.approx(samplers, abs=1e-7)

    # the composition gives the samplers' own crossings at the pins
    assert composed(figures) == pytest.approx(figures.thresholds_v, abs=1e-7)


def test_gains_in_both_orders():
    print("blocks: unequal gains, rising and falling along the row")
    rising = np.linspace(0.8, 1.3, COMPARATORS)
    for gains in (rising, rising[::-1]):
        figures = block_figures(*synthetic_ramp(gains, np.full(COMPARATORS, 2e-3)))
        assert figures.preamp_gain == pytest.approx(gains, rel=1e-6)

        # a sampler offset refers through its own preamplifier's gain
        assert figures.thresholds_v - figures.tap_difference_v / 0.99 == pytest.approx(
            (2e-3 / gains - 2e-3) / 0.99, abs=1e-7)


def test_inverted_sampler_fails():
    emf, pins, bufd, taps, outputs, samplers = synthetic_ramp()
    samplers[3] = -samplers[3]
    with pytest.raises(ValueError, match="comparator 4"):
        block_figures(emf, pins, bufd, taps, outputs, samplers)


def test_garbled_ramp_fails():
    emf, pins, bufd, taps, outputs, samplers = synthetic_ramp()
    with pytest.raises(ValueError, match="rise"):
        block_figures(emf, pins[::-1], bufd, taps, outputs, samplers)
    with pytest.raises(ValueError, match="shape"):
        block_figures(emf, pins, bufd, taps[:14], outputs, samplers)
    pins[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        block_figures(emf, pins, bufd, taps, outputs, samplers)


def test_crossings_both_directions():
    time = np.linspace(0, 4, 401)
    wave = np.sin(np.pi * time / 2)
    assert crossings(time, wave, 0.5, True) == pytest.approx([1 / 3], abs=1e-3)
    assert crossings(time, wave, 0.5, False) == pytest.approx([5 / 3], abs=1e-3)


def test_pole_at_a_frequency():
    print("blocks: one pole of 30 ps, then two of 20 ps, at 2.42 GHz")
    time = np.linspace(0, 1e-9, 20001)
    after = np.clip(time - 100e-12, 0, None)
    one = 0.01 * (1 - np.exp(-after / 30e-12))
    assert pole_at(time, one, 100e-12, 900e-12, 2.421875e9) == pytest.approx(30e-12, rel=3e-3)

    # two equal poles attenuate as 1 + (w tau)^2, so the single pole lies between tau and 2 tau
    two = 0.01 * (1 - np.exp(-after / 20e-12) * (1 + after / 20e-12))
    w = 2 * np.pi * 2.421875e9
    expected = np.sqrt((1 + (w * 20e-12) ** 2) ** 2 - 1) / w
    assert pole_at(time, two, 100e-12, 900e-12, 2.421875e9) == pytest.approx(expected, rel=3e-3)
    assert pole_at(time, -two, 100e-12, 900e-12, 2.421875e9) == pytest.approx(expected, rel=3e-3)


def test_flat_step_fails():
    time = np.linspace(0, 500e-12, 501)
    with pytest.raises(ValueError, match="does not move"):
        pole_at(time, np.zeros_like(time), 100e-12, 480e-12, 2.421875e9)


RAMPS = [(300e-12, 500e-12, True), (600e-12, 800e-12, False)]


def aperture_case(input_delays, clock_delays, fall_extra=0.0):
    """Fast pin ramps up and down, preamplifier outputs that follow them late, and sampler clocks that fall late."""
    time = np.arange(0, 1.2e-9, 0.1e-12)
    up = np.clip((time - 300e-12) * 2.74e9 - 0.22, -0.22, 0.22)
    pins = np.where(time < 550e-12, up, np.clip(0.22 - (time - 600e-12) * 2.74e9, -0.22, 0.22))
    k = np.arange(1, COMPARATORS + 1)
    thresholds = (2 * k - 16) * 12.5e-3
    delay = lambda base: np.where(time < 550e-12, base, base + fall_extra)
    outputs = np.array([1.2 * (np.interp(time - delay(base), time, pins) - threshold)
                        for base, threshold in zip(input_delays, thresholds)])
    pin_clock = np.sin(2 * np.pi * 5e9 * (time - 910e-12))
    sampler_clocks = np.array([-np.sin(2 * np.pi * 5e9 * (time - 910e-12 - delay)) for delay in clock_delays])
    return time, pins, outputs, np.zeros(COMPARATORS), thresholds, pin_clock, sampler_clocks


def test_apertures_known_answer():
    print("blocks: apertures from input delays of 5 to 19 ps and clock delays of 30 and 45 ps")
    input_delays = np.linspace(5e-12, 19e-12, COMPARATORS)
    clock_delays = np.where(np.arange(COMPARATORS) < 8, 30e-12, 45e-12)
    found = apertures(*aperture_case(input_delays, clock_delays), edge=0.91e-9, ramps=RAMPS, pole=20e-12)
    assert found == pytest.approx(clock_delays - input_delays + 20e-12, abs=0.05e-12)

    # the other order along the row
    found = apertures(*aperture_case(input_delays[::-1], clock_delays[::-1]), edge=0.91e-9, ramps=RAMPS,
                      pole=20e-12)
    assert found == pytest.approx(clock_delays[::-1] - input_delays[::-1] + 20e-12, abs=0.05e-12)


def test_rising_and_falling_delays_are_averaged():
    print("blocks: a falling ramp 4 ps slower than the rising one")
    input_delays = np.full(COMPARATORS, 6e-12)
    clock_delays = np.full(COMPARATORS, 30e-12)
    found = apertures(*aperture_case(input_delays, clock_delays, fall_extra=4e-12), edge=0.91e-9, ramps=RAMPS,
                      pole=0.0)
    assert found == pytest.approx(np.full(COMPARATORS, 30e-12 - 8e-12), abs=0.05e-12)


def test_a_clock_that_never_falls_fails():
    case = list(aperture_case(np.full(COMPARATORS, 5e-12), np.full(COMPARATORS, 30e-12)))
    case[6] = np.ones_like(case[6])
    with pytest.raises(ValueError, match="sampler 1 clock"):
        apertures(*case, edge=0.91e-9, ramps=RAMPS, pole=20e-12)


CLOCKED_PERIOD = 200e-12
CLOCKED_RAMPS = [(0.5e-9, 9.3e-9, True), (9.7e-9, 18.5e-9, False)]


def clocked_case(thresholds, hysteresis, lags, gain=3.0, step=0.2e-12, limit=None):
    """Pins ramping 10 mV a cycle up and down, and samplers that hold them lags[k] before their own hold edges.

    Each sampler output grows from the held overdrive for half a period
    after its hold edge and reads +1 V in track, so a reading taken in track
    never changes sign.
    """
    time = np.arange(0, 19e-9, step)
    slope = 0.01 / CLOCKED_PERIOD
    up = -0.22 + slope * np.clip(time - 0.5e-9, 0, 8.8e-9)
    pins = np.where(time < 9.5e-9, up, 0.22 - slope * np.clip(time - 9.7e-9, 0, 8.8e-9))
    delays = np.where(np.arange(COMPARATORS) < 8, 31e-12, 44e-12)
    sampler_clocks = np.array([-np.sin(2 * np.pi * (time - 0.3e-9 - delay) / CLOCKED_PERIOD) for delay in delays])
    samplers = np.ones((COMPARATORS, time.size))
    for row in range(COMPARATORS):
        for hold in crossings(time, sampler_clocks[row], 0.0, False):
            held = (time >= hold) & (time < hold + CLOCKED_PERIOD / 2)
            level = np.interp(hold - lags[row], time, pins)
            threshold = thresholds[row] + (hysteresis[row] / 2 if hold < 9.5e-9 else -hysteresis[row] / 2)
            overdrive = gain * (level - threshold)
            if limit:
                overdrive = limit * np.tanh(overdrive / limit)
            samplers[row, held] = overdrive * np.exp((time[held] - hold) / 8e-12)
    return time, pins, samplers, sampler_clocks


def test_clocked_thresholds_known_answer():
    print("blocks: clocked thresholds with hysteresis of -1 to 2 mV, rising and falling along the row")
    k = np.arange(1, COMPARATORS + 1)
    thresholds = (2 * k - 16) * 12.5e-3 + np.linspace(-2e-3, 1.5e-3, COMPARATORS)
    lags = np.linspace(20e-12, 48e-12, COMPARATORS)
    rising = np.linspace(-1e-3, 2e-3, COMPARATORS)
    for hysteresis in (rising, rising[::-1]):
        time, pins, samplers, clocks = clocked_case(thresholds, hysteresis, lags)
        found = clocked_thresholds(time, pins, samplers, clocks, 5e-12, lags, CLOCKED_RAMPS)
        assert found.rising == pytest.approx(thresholds + hysteresis / 2, abs=0.02e-3)
        assert found.falling == pytest.approx(thresholds - hysteresis / 2, abs=0.02e-3)
        assert found.hysteresis == pytest.approx(hysteresis, abs=0.03e-3)

    # the reference read without its lag is off by the ramp's slope times the lag
    found = clocked_thresholds(time, pins, samplers, clocks, 5e-12, np.zeros(COMPARATORS), CLOCKED_RAMPS)
    assert np.all(np.abs(found.rising - (thresholds + hysteresis / 2)) > 0.9e-3)


def test_clocked_thresholds_of_a_limiting_sampler():
    print("blocks: clocked thresholds of samplers that limit at 0.12 V, 10 mV a hold")
    k = np.arange(1, COMPARATORS + 1)
    thresholds = (2 * k - 16) * 12.5e-3 + np.linspace(-4e-3, 4e-3, COMPARATORS)
    hysteresis = np.full(COMPARATORS, 3e-3)
    lags = np.full(COMPARATORS, 38e-12)
    time, pins, samplers, clocks = clocked_case(thresholds, hysteresis, lags, gain=5.4, limit=0.12)
    found = clocked_thresholds(time, pins, samplers, clocks, 5e-12, lags, CLOCKED_RAMPS)
    assert found.rising == pytest.approx(thresholds + 1.5e-3, abs=0.35e-3)
    assert found.falling == pytest.approx(thresholds - 1.5e-3, abs=0.35e-3)


def test_clocked_thresholds_against_a_row_of_references():
    print("blocks: clocked thresholds against one reference a comparator")
    thresholds = np.linspace(-5e-3, 5e-3, COMPARATORS)
    lags = np.full(COMPARATORS, 12e-12)
    time, pins, samplers, clocks = clocked_case(thresholds, np.zeros(COMPARATORS), lags)
    scale = np.linspace(2.0, 4.0, COMPARATORS)[:, None]
    found = clocked_thresholds(time, scale * pins[None, :], samplers, clocks, 5e-12, lags, CLOCKED_RAMPS)
    assert found.rising == pytest.approx(scale[:, 0] * thresholds, abs=0.05e-3)
    assert found.falling == pytest.approx(scale[:, 0] * thresholds, abs=0.05e-3)


def test_clocked_thresholds_refuse_a_bad_record():
    print("blocks: clocked records that never cross, read in track, cut short or garbled")
    k = np.arange(1, COMPARATORS + 1)
    thresholds = (2 * k - 16) * 12.5e-3
    lags = np.full(COMPARATORS, 30e-12)
    time, pins, samplers, clocks = clocked_case(thresholds, np.zeros(COMPARATORS), lags)

    # a threshold beyond the ramp
    beyond = thresholds.copy()
    beyond[14] = 0.3
    with pytest.raises(ValueError, match="sampler 15.*never change sign"):
        clocked_thresholds(*clocked_case(beyond, np.zeros(COMPARATORS), lags), 5e-12, lags, CLOCKED_RAMPS)

    # read on the other clock edge, in track
    with pytest.raises(ValueError, match="never change sign"):
        clocked_thresholds(time, pins, samplers, -clocks, 5e-12, lags, CLOCKED_RAMPS)

    # an inverted sampler
    flipped = samplers.copy()
    flipped[3] = -flipped[3]
    with pytest.raises(ValueError, match="sampler 4.*wrong way"):
        clocked_thresholds(time, pins, flipped, clocks, 5e-12, lags, CLOCKED_RAMPS)

    # a record cut short, a missing direction, a non-finite point, a wrong shape
    short = time < 1.2e-9
    with pytest.raises(ValueError, match="holds"):
        clocked_thresholds(time[short], pins[short], samplers[:, short], clocks[:, short], 5e-12, lags,
                           CLOCKED_RAMPS)
    with pytest.raises(ValueError, match="one rising and one falling"):
        clocked_thresholds(time, pins, samplers, clocks, 5e-12, lags, CLOCKED_RAMPS[:1])
    garbled = pins.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        clocked_thresholds(time, garbled, samplers, clocks, 5e-12, lags, CLOCKED_RAMPS)
    with pytest.raises(ValueError, match="shape"):
        clocked_thresholds(time, pins, samplers[:14], clocks, 5e-12, lags, CLOCKED_RAMPS)
