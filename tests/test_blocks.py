# Block figures for the model

import numpy as np
import pytest

from malva_measure.blocks import apertures, block_figures, crossings, pole_at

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
