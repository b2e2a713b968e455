# Comparator threshold and instant fits

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malva_measure import enob  # noqa: E402
from malva_measure.comparators import (  # noqa: E402
    PinSine,
    fit_aperture,
    fit_comparator,
    fit_pin_sine,
    fit_shift,
    model_decisions,
    model_enob,
    rising_edges,
)

PERIOD = 200e-12
FIN = 31 / 64
FREQUENCY = FIN / PERIOD
LSB = 0.025
START, END = 3.5e-9, 30e-9
TIME = np.arange(0, END, 1e-12)
SINE = PinSine(0.18, 0.4, 0.002, FREQUENCY, 0.0)


def preamplifier(threshold, delay):
    """Output of a preamplifier with a soft limit, a threshold and a delay."""
    return np.tanh((SINE.value(TIME - delay) - threshold) / 0.01)


def test_pin_sine_fit():
    fit = fit_pin_sine(TIME, SINE.value(TIME), FREQUENCY, START, END)
    assert fit.amplitude == pytest.approx(0.18, abs=1e-6)
    assert fit.phase == pytest.approx(0.4, abs=1e-6)
    assert fit.offset == pytest.approx(0.002, abs=1e-6)


@pytest.mark.parametrize("threshold, delay", [(0.0, 20e-12), (0.0613, 35e-12), (-0.151, 12e-12), (0.175, 28e-12)])
def test_comparator_fit(threshold, delay):
    fit = fit_comparator(TIME, preamplifier(threshold, delay), SINE, START, END)
    assert fit.threshold == pytest.approx(threshold, abs=0.05e-3)
    assert fit.delay == pytest.approx(delay, abs=0.05e-12)
    assert fit.spread < 0.1e-12


def test_comparator_never_crossing():
    with pytest.raises(ValueError, match="zero crossings"):
        fit_comparator(TIME, preamplifier(0.2, 20e-12), SINE, START, END)


def test_inverted_comparator_is_refused():
    with pytest.raises(ValueError, match="quarter period"):
        fit_comparator(TIME, -preamplifier(0.05, 20e-12), SINE, START, END)


def test_rising_edges():
    clock = np.sin(2 * np.pi * (TIME - 130e-12) / PERIOD)
    edges = 110e-12 + PERIOD * np.arange(20, 40)
    found = rising_edges(TIME, clock, edges, PERIOD)
    assert np.allclose(found - edges, 20e-12, atol=0.01e-12)


def test_aperture_and_model():
    thresholds = LSB * (np.arange(1, 16) - 8) + 0.002
    edges = 3.31e-9 + PERIOD * np.arange(128)
    instants = np.tile(edges, (15, 1)) - 25e-12
    decisions = model_decisions(SINE, thresholds, instants + 7e-12)
    aperture, wrong = fit_aperture(SINE, thresholds, instants, decisions)
    assert wrong == 0
    assert np.array_equal(model_decisions(SINE, thresholds, instants + aperture), decisions)

    # ideal comparators give the ENOB of their own codes
    bits, codes = model_enob(SINE, thresholds, instants, FIN)
    assert bits == pytest.approx(enob(codes, FIN))
    assert 3.6 < bits < 4.2


def test_shift_of_a_sampler_offset():
    edges = 3.31e-9 + PERIOD * np.arange(128)
    instants = edges + 15e-12
    decisions = model_decisions(SINE, [0.0127], instants)[0]
    shift = fit_shift(SINE, instants, decisions, 0.0)
    assert shift.wrong == 0
    assert shift.low <= 0.0127 <= shift.high + 1e-12
    assert shift.shift == pytest.approx(shift.low)

    # a threshold that the decisions allow needs no shift
    unshifted = fit_shift(SINE, instants, decisions, 0.0127)
    assert unshifted.shift == pytest.approx(0.0)
