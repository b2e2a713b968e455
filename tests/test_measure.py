# Measurement package tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malva_measure import (  # noqa: E402
    code_error,
    code_from_gray,
    enob,
    enob_spread,
    extract_thresholds,
    eye_phase,
    fit_sine,
    gray_from_thermometer,
    linearity_report,
    max_residual,
    read_gray_record,
    ramp_thresholds,
    ramp_transition,
    read_wrdata,
    sample_bits,
    sinad_db,
    sweep_linearity,
    threshold_linearity,
)

CASES = ROOT / "tests" / "cases"
FIN = 31 / 64
LSB = 0.025


def thermometer(code):
    return [1 if k <= code else 0 for k in range(1, 16)]


# Gray decoding

def test_gray_of_every_code():
    for code in range(16):
        assert code_from_gray(*gray_from_thermometer(thermometer(code))) == code


def test_gray_overrange():
    assert gray_from_thermometer([1] * 15) == (1, 0, 0, 0)
    assert gray_from_thermometer([0] * 15) == (0, 0, 0, 0)
    assert code_from_gray(1, 0, 0, 0) == 15


def test_gray_bubble_follows_hardware():
    word = thermometer(5)
    word[3] = 0
    assert gray_from_thermometer(word) == (0, 0, 1, 1)
    assert code_from_gray(0, 0, 1, 1) == 2


# Gray records

def test_ideal_record():
    codes = read_gray_record(CASES / "gray_ideal.txt")
    assert len(codes) == 128
    assert code_error(codes, FIN) == 0

    # Compute SINAD from the residual of a time-domain fit at the input bin,
    # which by Parseval holds exactly the power of the FFT's noise bins
    n = np.arange(codes.size)
    angle = 2 * np.pi * FIN * n
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, codes.astype(float), rcond=None)
    residual = codes - basis @ weights
    signal = (weights[1] ** 2 + weights[2] ** 2) / 2
    expected = (10 * np.log10(signal / np.mean(residual ** 2)) - 1.76) / 6.02
    assert enob(codes, FIN) == pytest.approx(expected, abs=1e-9)

    # A 90% sine with uniform quantization noise gives 24.93 dB, 3.85 bits.
    # The record's 64 distinct sample phases land at 3.81.
    assert enob(codes, FIN) == pytest.approx(3.85, abs=0.05)


def test_swapped_bits_record_fails():
    codes = read_gray_record(CASES / "gray_swapped.txt")
    assert code_error(codes, FIN) > 1


def test_truncated_record_is_rejected():
    with pytest.raises(ValueError, match="line 59: 2 bits, expected 4"):
        read_gray_record(CASES / "gray_truncated.txt")


def test_bad_records_are_rejected(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_gray_record(tmp_path / "absent.txt")

    short = tmp_path / "short.txt"
    short.write_text("0 1 0 0\n" * 127)
    with pytest.raises(ValueError, match="127 Gray words, expected 128"):
        read_gray_record(short)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 0\n" * 5 + "0 1 2 0\n" + "0 1 0 0\n" * 122)
    with pytest.raises(ValueError, match="line 6"):
        read_gray_record(garbled)


# Sine fit

@pytest.mark.parametrize("phase", [-0.7, 2.6])
def test_sine_fit_recovers_known_signal(phase):
    n = np.arange(100)
    samples = 3.2 * np.cos(2 * np.pi * 0.1234 * n + phase) + 1.5
    fit = fit_sine(samples, 0.1234)
    assert fit.amplitude == pytest.approx(3.2, abs=1e-9)
    assert fit.phase == pytest.approx(phase, abs=1e-9)
    assert fit.offset == pytest.approx(1.5, abs=1e-9)
    assert np.allclose(fit.fitted, samples, atol=1e-9)


# Residual from the best-fit sine

def test_residual_of_known_record():
    # Add a Nyquist tone, which the sine fit cannot take up, so every sample sits 0.75 off the fit
    n = np.arange(128)
    sine = 7.5 + 6.0 * np.cos(2 * np.pi * FIN * n + 0.3)
    assert max_residual(sine + 0.75 * (-1.0) ** n, FIN) == pytest.approx(0.75, abs=1e-9)
    assert max_residual(sine - 0.75 * (-1.0) ** n, FIN) == pytest.approx(0.75, abs=1e-9)


def test_residual_of_ideal_record():
    codes = read_gray_record(CASES / "gray_ideal.txt")
    assert 0.45 < max_residual(codes, FIN) < 0.55


# Code error

@pytest.mark.parametrize(
    "first, last, expected",
    [(2, -1, 2), (1, -3, 3), (-3, 1, 3), (-1, 2, 2)],
)
def test_code_error_picks_largest(first, last, expected):
    codes = read_gray_record(CASES / "gray_ideal.txt")
    codes[0] += first
    codes[126] += last
    assert code_error(codes, FIN) == expected


def test_code_error_rejects_out_of_range_codes():
    with pytest.raises(ValueError, match="integers from 0 to 15"):
        code_error([0, 5, 16, 3, 2, 1], FIN)


def test_code_error_rejects_flat_record():
    with pytest.raises(ValueError, match="too small"):
        code_error(np.full(128, 7), FIN)


# ENOB

def test_sinad_of_known_tones():
    # Take a 2.0 input tone, 0.5 at bin 5 and 0.25 at Nyquist (full power
    # there), so SINAD = 2 / (0.125 + 0.0625)
    n = np.arange(64)
    samples = (
        3.0
        + 2.0 * np.cos(2 * np.pi * FIN * n + 0.4)
        + 0.5 * np.cos(2 * np.pi * 5 / 64 * n)
        + 0.25 * (-1.0) ** n
    )
    assert sinad_db(samples, FIN) == pytest.approx(10 * np.log10(2 / 0.1875), abs=1e-9)
    assert enob(samples, FIN) == pytest.approx((10 * np.log10(2 / 0.1875) - 1.76) / 6.02, abs=1e-9)


def test_enob_rejects_incoherent_record():
    codes = read_gray_record(CASES / "gray_ideal.txt")
    with pytest.raises(ValueError, match="not an integer"):
        enob(codes[:100], FIN)


# Threshold extraction

THRESHOLDS = (np.arange(1, 16) - 8) * LSB + np.array(
    [1.3, -0.7, 2.1, 0.4, -1.9, 0.8, -0.2, 1.1, -2.4, 0.6, 1.7, -1.2, 0.3, -0.9, 2.2]
) * 1e-3


def sweep():
    vin = np.linspace(-0.22, 0.22, 89)
    outputs = np.clip(8.0 * (vin[None, :] - THRESHOLDS[:, None]), -0.3, 0.3)
    return vin, outputs


def test_thresholds_of_known_sweep():
    vin, outputs = sweep()
    assert np.allclose(extract_thresholds(vin, outputs), THRESHOLDS, rtol=0, atol=1e-12)
    assert np.allclose(extract_thresholds(vin[::-1], outputs[:, ::-1]), THRESHOLDS, rtol=0, atol=1e-12)


def test_inverted_comparator_raises():
    vin, outputs = sweep()
    outputs[4] = -outputs[4]
    with pytest.raises(ValueError, match="comparator 5 .*inverted"):
        extract_thresholds(vin, outputs)


def test_comparator_without_crossing_raises():
    vin, outputs = sweep()
    outputs[8] = 0.3
    with pytest.raises(ValueError, match="comparator 9 output never crosses"):
        extract_thresholds(vin, outputs)


def test_chattering_comparator_raises():
    vin, outputs = sweep()
    outputs[2, 10] = 0.1
    with pytest.raises(ValueError, match="comparator 3 output changes sign 3 times"):
        extract_thresholds(vin, outputs)


# INL and DNL

LADDER = (np.arange(1, 16) - 8) * LSB


def moved(k, lsb):
    thresholds = LADDER.copy()
    thresholds[k - 1] += lsb * LSB
    return thresholds


def test_ideal_ladder():
    result = threshold_linearity(LADDER)
    assert result.inl_lsb == pytest.approx(0, abs=1e-12)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-12)
    assert result.missing_codes == 0
    assert result.lsb_mv == pytest.approx(25.0, abs=1e-9)
    assert result.offset_mv == pytest.approx(0, abs=1e-9)


# Offset

def test_offset_of_shifted_ladder():
    assert threshold_linearity(LADDER + 3.7e-3).offset_mv == pytest.approx(3.7, abs=1e-9)
    assert threshold_linearity(LADDER - 1.2e-3).offset_mv == pytest.approx(-1.2, abs=1e-9)


def test_offset_is_the_line_at_mid_scale():
    # Move threshold 8 alone by 1.5 mV, which moves the line there by 1.5 / 15 mV
    thresholds = LADDER.copy()
    thresholds[7] += 1.5e-3
    assert threshold_linearity(thresholds).offset_mv == pytest.approx(0.1, abs=1e-9)

    # Tilt the line about mid-scale, which leaves the offset where it was
    tilted = LADDER * 1.1 + 2.0e-3
    assert threshold_linearity(tilted).offset_mv == pytest.approx(2.0, abs=1e-9)


# A threshold at an end moved by d LSB keeps the residual d * (1 - 29/120)
# there (29/120 is the line's leverage at k = 1 and 15) and changes the slope
# by d * 7 / 280 LSB.
@pytest.mark.parametrize(
    "k, by, inl, dnl, lsb_mv",
    [
        (1, 0.2, 0.2 * (91 / 120) / 0.995, 1 - 0.8 / 0.995, 25 * 0.995),
        (15, -0.3, 0.3 * (91 / 120) / 0.9925, 1 - 0.7 / 0.9925, 25 * 0.9925),
        (15, 0.3, 0.3 * (91 / 120) / 1.0075, 1.3 / 1.0075 - 1, 25 * 1.0075),
    ],
)
def test_moved_end_threshold(k, by, inl, dnl, lsb_mv):
    result = threshold_linearity(moved(k, by))
    assert result.inl_lsb == pytest.approx(inl, abs=1e-12)
    assert result.dnl_lsb == pytest.approx(dnl, abs=1e-12)
    assert result.missing_codes == 0
    assert result.lsb_mv == pytest.approx(lsb_mv, abs=1e-9)


def test_missing_codes():
    thresholds = LADDER.copy()
    thresholds[5] = thresholds[4]
    thresholds[[9, 10]] = thresholds[[10, 9]]
    assert threshold_linearity(thresholds).missing_codes == 2


def test_linearity_rejects_bad_input():
    with pytest.raises(ValueError, match="need 15 thresholds"):
        threshold_linearity(LADDER[:14])
    thresholds = LADDER.copy()
    thresholds[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        threshold_linearity(thresholds)


# Sampling

PERIOD = 200e-12
STEP = 1e-12


def square_waves(edges, seed=3):
    """Differential square waves with 20 ps ramps centred on offset + n * PERIOD."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, 40 * PERIOD + STEP / 2, STEP)
    waves, bits, instants = {}, {}, {}
    for name, offset in edges.items():
        pattern = rng.integers(0, 2, 41)
        level = np.where(pattern == 1, 0.3, -0.3)
        centres = offset + PERIOD * np.arange(40)
        points = np.column_stack([centres - 10e-12, centres + 10e-12]).ravel()
        values = np.column_stack([level[:-1], level[1:]]).ravel()
        waves[name] = np.interp(time, points, values)
        bits[name] = pattern
        instants[name] = centres
    return time, waves, bits, instants


@pytest.mark.parametrize(
    "edges, centre",
    [({"g0": 30e-12, "g1": 50e-12}, 140e-12), ({"g0": 80e-12, "g1": 150e-12}, 15e-12)],
)
def test_sampling_at_eye_centre(edges, centre):
    time, waves, pattern, centres = square_waves(edges)
    assert eye_phase(time, waves, PERIOD) == pytest.approx(centre, abs=0.01e-12)

    instants, bits = sample_bits(time, waves, PERIOD, start=1e-9, count=30)
    assert instants[0] == pytest.approx(centre + 5 * PERIOD, abs=0.01e-12)
    assert np.allclose(np.diff(instants), PERIOD)
    for name in edges:
        expected = pattern[name][np.searchsorted(centres[name], instants)]
        assert np.array_equal(bits[name], expected)


def test_sampling_ignores_start_up():
    time, waves, _, _ = square_waves({"g0": 30e-12, "g1": 50e-12})

    # Flip g0 from 121 to 149 ps, so crossings at 120.5 and 149.5 ps move the eye
    waves["g0"][121:150] = -waves["g0"][121:150]
    assert eye_phase(time, waves, PERIOD) == pytest.approx(189.75e-12, abs=0.01e-12)
    assert eye_phase(time, waves, PERIOD, start=1e-9) == pytest.approx(140e-12, abs=0.01e-12)


def test_sampling_rejects_short_record():
    time, waves, _, _ = square_waves({"g0": 30e-12, "g1": 50e-12})
    with pytest.raises(ValueError, match="35 samples after 1e-09 s, 36 requested"):
        sample_bits(time, waves, PERIOD, start=1e-9, count=36)


def test_dead_output_raises():
    time, waves, _, _ = square_waves({"g0": 30e-12, "g1": 50e-12})
    waves["g2"] = np.full_like(time, -0.3)
    with pytest.raises(ValueError, match="g2 never crosses zero"):
        sample_bits(time, waves, PERIOD)


# wrdata reader

GOOD = """\
 0.00000000e+00  1.00000000e-01  0.00000000e+00 -2.00000000e-01
 1.00000000e-12  1.50000000e-01  1.00000000e-12 -2.50000000e-01
 2.00000000e-12  2.00000000e-01  2.00000000e-12 -3.00000000e-01
"""
HEADER = " time            v(g0p)-v(g0n)   time            v(g1p) - v(g1n)\n"
NAMES = ["v(g0p)-v(g0n)", "v(g1p) - v(g1n)"]


@pytest.mark.parametrize("header", ["", HEADER])
def test_wrdata_reads_good_file(tmp_path, header):
    path = tmp_path / "good.txt"
    path.write_text(header + GOOD)
    time, values = read_wrdata(path, NAMES)
    assert np.allclose(time, [0, 1e-12, 2e-12])
    assert np.allclose(values[NAMES[0]], [0.1, 0.15, 0.2])
    assert np.allclose(values[NAMES[1]], [-0.2, -0.25, -0.3])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "is empty"),
        (GOOD.replace("1.50000000e-01", "1.5O000000e-01"), "line 2: '1.5O000000e-01' is not a number"),
        (GOOD.replace(" -2.50000000e-01", ""), "line 2: 3 columns, expected 4"),
        (GOOD.replace("2.00000000e-12", "1.00000000e-12"), "line 3: time does not increase"),
        (" time            v(g0p)   time   v(g1p)\n" + GOOD, "does not name"),
    ],
)
def test_wrdata_rejects_garbled_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, NAMES)


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


# sweep from a wrdata file

def write_sweep(path, thresholds, start=1e-9):
    time = np.linspace(0, 11e-9, 1101)
    vin = np.clip((time - start) / 10e-9, 0, 1) * 0.44 - 0.22
    columns = [time, vin]
    for threshold in thresholds:
        columns += [time, 3.0 * (vin - threshold)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_sweep_gives_known_thresholds(tmp_path):
    print("reading fifteen known thresholds from a ramp")
    known = [(2 * k - 16) * 0.0125 + 0.001 * (k == 4) for k in range(1, 16)]
    write_sweep(tmp_path / "sweep.txt", known)
    thresholds, result = sweep_linearity(tmp_path / "sweep.txt", 15, 1e-9)
    assert np.allclose(thresholds, known, atol=2e-5)
    assert result.lsb_mv == pytest.approx(25.0, abs=0.05)
    assert result.missing_codes == 0
    lines = linearity_report(thresholds, result)
    assert lines[3] == "threshold4_mv = -99.000"
    assert lines[-1] == f"lsb_mv = {result.lsb_mv:.3f}"
    assert len(lines) == 19


def test_sweep_rejects_missing_file(tmp_path):
    print("refusing a missing sweep")
    with pytest.raises(ValueError, match="cannot read"):
        sweep_linearity(tmp_path / "absent.txt", 15, 1e-9)


# Thresholds from a ramp of codes

RAMP_THRESHOLDS = LADDER + np.array([0.4, -0.3, 1.1, 0.2, -0.8, 0.5, -0.1, 0.7, -1.2, 0.3, 0.9, -0.6, 0.1, -0.4, 1.3]) * 1e-3


def ramp_codes(levels, thresholds):
    return np.count_nonzero(levels[:, None] > thresholds[None, :], axis=1)


def test_ramp_thresholds_of_clean_steps():
    print("reading fifteen thresholds from a ramp of codes")
    levels = np.arange(-0.22, 0.22, 0.01e-3)
    found = ramp_thresholds(levels, ramp_codes(levels, RAMP_THRESHOLDS))

    # each threshold lies between the last sample below it and the first above, and is read as their midpoint
    above = np.searchsorted(levels, RAMP_THRESHOLDS, side="right")
    assert np.allclose(found, (levels[above - 1] + levels[above]) / 2, rtol=0, atol=1e-12)
    assert np.allclose(found, RAMP_THRESHOLDS, rtol=0, atol=0.005e-3)


@pytest.mark.parametrize("first_high, last_low", [(30, 37), (34, 31)])
def test_ramp_transition_of_bouncing_code(first_high, last_low):
    print("taking the middle of a bouncing range")
    levels = 0.1 + 1e-4 * np.arange(60)
    codes = np.where(np.arange(60) >= 34, 6, 5)
    codes[first_high] = 6
    codes[last_low] = 5
    transition = ramp_transition(levels, codes, 6)
    assert transition.lowest_high == pytest.approx(levels[min(first_high, 34)], abs=1e-15)
    assert transition.highest_low == pytest.approx(levels[max(last_low, 33)], abs=1e-15)
    assert transition.threshold == pytest.approx((levels[min(first_high, 34)] + levels[max(last_low, 33)]) / 2,
                                                 abs=1e-15)
    assert transition.low_run == min(first_high, 34)
    assert transition.high_run == 59 - max(last_low, 33)


@pytest.mark.parametrize(
    "levels, codes, k, message",
    [
        (np.arange(10.0), [0, 0, 1, 1, 2, 2, 3, 3, 4, 4], 5, "not held at the last sample"),
        (np.arange(10.0), [3, 3, 3, 3, 4, 4, 5, 5, 6, 6], 2, "reached at the first sample"),
        (np.arange(10.0)[::-1], [0, 0, 1, 1, 2, 2, 3, 3, 4, 4], 2, "do not rise"),
        (np.arange(10.0), [0, 0, 1, 1, 2, 2, 3, 3, 4, 16], 2, "integers from 0 to 15"),
        (np.arange(10.0), [0, 0, 1, 1, 2, 2, 3, 3, 4], 2, "9 codes for 10 levels"),
        (np.arange(10.0), [0, 0, 1, 1, np.nan, 2, 3, 3, 4, 4], 2, "non-finite"),
        (np.arange(10.0), [0, 0, 1, 1, 2, 2, 3, 3, 4, 4], 0, "no comparator 0"),
    ],
)
def test_ramp_transition_rejects_bad_ramp(levels, codes, k, message):
    print(f"refusing a ramp: {message}")
    with pytest.raises(ValueError, match=message):
        ramp_transition(levels, codes, k)


# ENOB over several records

def ideal_record(amplitude, phase, samples=128):
    n = np.arange(samples)
    return np.clip(np.floor(7.5 + amplitude * np.cos(2 * np.pi * FIN * n + phase) + 0.5), 0, 15)


def residual_sinad(codes):
    # the residual of a time-domain fit holds, by Parseval, the power of the FFT's noise bins
    n = np.arange(codes.size)
    angle = 2 * np.pi * FIN * n
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    signal = (weights[1] ** 2 + weights[2] ** 2) / 2
    return 10 * np.log10(signal / np.mean((codes - basis @ weights) ** 2))


def test_enob_spread_of_ideal_records_over_phases():
    print("ENOB of an ideal 4-bit quantizer over 16 start phases")
    phases = 2 * np.pi / 64 * np.arange(16) / 16 + 0.01
    records = [ideal_record(7.2, phase) for phase in phases]
    sinads = np.array([residual_sinad(record) for record in records])
    bits = (sinads - 1.76) / 6.02
    spread = enob_spread(records, FIN)
    assert spread.lowest == pytest.approx(bits.min(), abs=1e-9)
    assert spread.mean == pytest.approx(bits.mean(), abs=1e-9)
    assert spread.highest == pytest.approx(bits.max(), abs=1e-9)
    assert spread.sinad_db == pytest.approx(sinads[np.argmin(bits)], abs=1e-9)

    # the phases differ, and a 90% sine lands near 3.8 bit
    assert spread.highest - spread.lowest > 0.01
    assert 3.6 < spread.lowest < spread.highest < 4.0


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_enob_spread_picks_the_lowest_in_any_order(order):
    print(f"ENOB of unequal records in the order {order}")
    records = [ideal_record(7.2, 0.3), ideal_record(3.1, 0.3), ideal_record(5.0, 0.3)]
    sinads = [residual_sinad(record) for record in records]
    spread = enob_spread([records[index] for index in order], FIN)
    assert spread.lowest == pytest.approx((sinads[1] - 1.76) / 6.02, abs=1e-9)
    assert spread.highest == pytest.approx((sinads[0] - 1.76) / 6.02, abs=1e-9)
    assert spread.mean == pytest.approx((np.mean(sinads) - 1.76) / 6.02, abs=1e-9)
    assert spread.sinad_db == pytest.approx(sinads[1], abs=1e-9)


def test_enob_spread_rejects_garbled_records():
    print("refusing garbled records")
    good = ideal_record(7.2, 0.3)
    garbled = good.copy()
    garbled[40] = 17
    with pytest.raises(ValueError, match="record 1: codes must be integers"):
        enob_spread([good, garbled], FIN)
    with pytest.raises(ValueError, match="record 1 holds 127 codes, record 0 holds 128"):
        enob_spread([good, good[:127]], FIN)
    with pytest.raises(ValueError, match="no record"):
        enob_spread([], FIN)
