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


def pin_record(amplitude=0.19, offset=0.0, step=2e-12, end=END):
    """Differential pin voltage of the bench: overrange levels around the step, then a sine from SINE."""
    time = np.arange(0, end + step / 2, step)
    phase = 2 * np.pi * check.FREQUENCY / check.PERIOD * (time - check.SINE)
    pins = np.where(time < check.STEP, 0.6, -0.6)
    pins = np.where(time >= check.SINE, offset + amplitude * np.sin(phase + 0.4), pins)
    return time, pins


def write_comparators(path, time, pins):
    columns = [pins] + [np.zeros_like(time)] * (len(check.PIN_VECTORS) - 1)
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table, fmt="%.9e")


def test_pin_swing_of_known_sine():
    time, pins = pin_record(amplitude=0.19)
    assert check.pin_swing(time, pins) == pytest.approx(0.38, rel=1e-3)


def test_pin_swing_ignores_the_overrange_step_and_the_tail():
    # The 1.2 V step before the sine and a spike after the last sample must not count.
    time, pins = pin_record(amplitude=0.1, offset=0.05)
    start, end = check.sine_span()
    pins = np.where(time > end + check.PERIOD, 2.0, pins)
    assert start > check.SINE and end < END
    assert check.pin_swing(time, pins) == pytest.approx(0.2, rel=1e-3)


def test_pin_swing_takes_both_peaks():
    time, pins = pin_record(amplitude=0.19)
    start, end = check.sine_span()
    middle = (start + end) / 2
    higher = np.where(time > middle, pins + 0.02, pins)
    lower = np.where(time < middle, pins + 0.02, pins)
    assert check.pin_swing(time, higher) == pytest.approx(0.40, rel=2e-3)
    assert check.pin_swing(time, lower) == pytest.approx(0.40, rel=2e-3)


def test_pin_swing_refuses_a_short_or_sparse_record():
    time, pins = pin_record(end=20e-9)
    with pytest.raises(ValueError):
        check.pin_swing(time, pins)
    time, pins = pin_record(step=50e-12)
    with pytest.raises(ValueError):
        check.pin_swing(time, pins)


def test_pin_vpp_from_comparators_file(tmp_path):
    time, pins = pin_record(amplitude=0.19, step=5e-12)
    write_comparators(tmp_path / "comparators.txt", time, pins)
    assert check.pin_vpp_mv(tmp_path) == pytest.approx(380, rel=2e-3)


def test_garbled_comparators_file_fails(tmp_path):
    time, pins = pin_record(step=5e-12)
    path = tmp_path / "comparators.txt"
    write_comparators(path, time, pins)
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        check.pin_vpp_mv(tmp_path)


def test_missing_comparators_file_fails(tmp_path):
    with pytest.raises(ValueError):
        check.pin_vpp_mv(tmp_path)


def test_comparators_file_with_too_few_vectors_fails(tmp_path):
    time, pins = pin_record(step=5e-12)
    np.savetxt(tmp_path / "comparators.txt", np.column_stack([time, pins, time, pins]), fmt="%.9e")
    with pytest.raises(ValueError):
        check.pin_vpp_mv(tmp_path)
