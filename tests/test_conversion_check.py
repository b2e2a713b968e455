# Conversion checker

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conversion_check as check  # noqa: E402
from malva_measure import read_gray_record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

END = 30e-9


def record(latency, before=15, after=0, transition=None):
    """Eye-centre instants and codes of an ideal converter with the given latency."""
    # Each word shows the input taken at the clock edge latency periods and 50 ps earlier.
    instants = check.FIRST_EDGE + 0.25 * check.PERIOD + check.PERIOD * np.arange(int(END / check.PERIOD) - 1)
    sampled = instants - latency * check.PERIOD - 0.25 * check.PERIOD
    codes = np.where(sampled < check.STEP, before, after)
    sine = sampled > check.SINE
    phase = 2 * np.pi * check.FREQUENCY * np.arange(sine.sum())
    codes[sine] = np.clip(np.round(7.5 + 6.5 * np.sin(phase + 0.3)), 0, 15)
    if transition is not None:
        codes[np.nonzero(sampled > check.STEP)[0][0]] = transition
    return instants, codes


@pytest.mark.parametrize("latency", [2, 3, 4])
def test_latency_is_counted_from_the_step(latency):
    instants, codes = record(latency)
    found, errors, sine = check.analyse(instants, codes, END)
    assert found == latency
    assert errors == 0
    assert sine.size == check.SAMPLES


def test_inverted_converter_fails():
    instants, codes = record(3, before=0, after=15)
    with pytest.raises(ValueError):
        check.analyse(instants, codes, END)


def test_transition_word_counts_as_an_error():
    instants, codes = record(3, transition=2)
    found, errors, _ = check.analyse(instants, codes, END)
    assert (found, errors) == (4, 1)


def test_short_record_fails():
    instants, codes = record(3)
    with pytest.raises(ValueError):
        check.analyse(instants[:60], codes[:60], END)



def test_figures_of_ideal_record():
    error, residual, bits = check.judge(read_gray_record(CASES / "gray_ideal.txt"))
    assert error == 0
    assert 0.45 < residual < 0.55
    assert bits == pytest.approx(3.81, abs=0.02)


def test_figures_of_record_with_a_wrong_code():
    codes = read_gray_record(CASES / "gray_ideal.txt")
    clean = check.judge(codes)
    codes[40] += 3 if codes[40] < 8 else -3
    error, residual, bits = check.judge(codes)
    assert error == 3
    assert 2.5 < residual < 3.5
    assert bits < clean[2] - 0.3
