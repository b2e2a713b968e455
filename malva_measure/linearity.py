# Thresholds, INL and DNL

from typing import NamedTuple

import numpy as np

from .wrdata import read_wrdata

COMPARATORS = 15
MID_SCALE = 8


class Transition(NamedTuple):
    threshold: float
    lowest_high: float
    highest_low: float
    low_run: int
    high_run: int


class Linearity(NamedTuple):
    inl_lsb: float
    dnl_lsb: float
    missing_codes: int
    lsb_mv: float
    offset_mv: float


def extract_thresholds(vin, outputs):
    """Input voltage at which each comparator output rises through zero.

    vin is the swept differential input (strictly monotonic), outputs holds
    one row of differential outputs for each of the 15 comparators. A row
    must change sign exactly once, from negative to positive as vin rises.
    """
    vin = np.asarray(vin, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if vin.ndim != 1 or vin.size < 2:
        raise ValueError("input sweep needs two or more points")
    if outputs.shape != (COMPARATORS, vin.size):
        raise ValueError(f"outputs have shape {outputs.shape}, expected ({COMPARATORS}, {vin.size})")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(outputs))):
        raise ValueError("sweep holds a non-finite value")

    # Turn a falling sweep around
    steps = np.diff(vin)
    if np.all(steps < 0):
        vin, outputs = vin[::-1], outputs[:, ::-1]
    elif not np.all(steps > 0):
        raise ValueError("input sweep is not strictly monotonic")

    return np.array([rising_crossing(vin, output, f"comparator {row + 1}") for row, output in enumerate(outputs)])


def rising_crossing(vin, output, name):
    """vin at which output rises through zero, which it must do exactly once over a rising vin."""
    high = np.asarray(output) > 0
    changes = np.nonzero(high[:-1] != high[1:])[0]
    if changes.size == 0:
        raise ValueError(f"{name} output never crosses zero")
    if changes.size > 1:
        raise ValueError(f"{name} output changes sign {changes.size} times")
    i = changes[0]
    if high[i]:
        raise ValueError(f"{name} output falls through zero (inverted)")

    # Interpolate between the bracketing points
    return vin[i] - output[i] * (vin[i + 1] - vin[i]) / (output[i + 1] - output[i])


def ramp_transition(levels, codes, k):
    """Level at which the codes of a rising ramp reach k.

    levels are the input at each sample (strictly increasing), codes the
    converter's codes there. The codes must start below k and end at k or
    above. The threshold is the middle of the range from the lowest level read
    at k or above to the highest level read below k, which is the midpoint of
    the two samples around a clean step and the middle of the bouncing range
    of a metastable one. low_run and high_run count the samples before that
    range and after it, so that a caller can tell whether the ramp started
    and ended clear of it.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("ramp needs two or more samples")
    if codes.shape != levels.shape:
        raise ValueError(f"{codes.size} codes for {levels.size} levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise ValueError("ramp holds a non-finite value")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > COMPARATORS:
        raise ValueError(f"codes must be integers from 0 to {COMPARATORS}")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("ramp levels do not rise strictly")
    if not 1 <= k <= COMPARATORS:
        raise ValueError(f"no comparator {k}")

    # find the bouncing range
    high = codes >= k
    if high[0]:
        raise ValueError(f"code {k} is reached at the first sample, {levels[0]:g}")
    if not high[-1]:
        raise ValueError(f"code {k} is not held at the last sample, {levels[-1]:g}")
    first_high = int(np.argmax(high))
    last_low = len(high) - 1 - int(np.argmax(~high[::-1]))
    lowest_high, highest_low = levels[first_high], levels[last_low]
    return Transition(float((lowest_high + highest_low) / 2), float(lowest_high), float(highest_low),
                      first_high, len(high) - 1 - last_low)


def ramp_thresholds(levels, codes):
    """The 15 thresholds of a rising ramp through the whole scale, by ramp_transition."""
    return np.array([ramp_transition(levels, codes, k).threshold for k in range(1, COMPARATORS + 1)])


def threshold_linearity(thresholds):
    """Largest |INL| and |DNL| in LSB, missing codes, LSB and offset in mV from 15 thresholds in volts.

    The LSB is the slope of the least-squares line through the thresholds, and
    the offset is that line's value at mid-scale (k = 8), where the ideal
    threshold is zero.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (COMPARATORS,):
        raise ValueError(f"need {COMPARATORS} thresholds, got {thresholds.size}")
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("thresholds hold a non-finite value")

    # Fit the line
    k = np.arange(1, COMPARATORS + 1)
    lsb, intercept = np.polyfit(k, thresholds, 1)
    if not lsb > 0:
        raise ValueError(f"thresholds fall with k (slope {lsb:g} V)")

    inl = (thresholds - (intercept + lsb * k)) / lsb
    widths = np.diff(thresholds)
    dnl = widths / lsb - 1
    missing = int(np.count_nonzero(widths <= 0))
    offset = intercept + lsb * MID_SCALE
    return Linearity(float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), missing,
                     float(lsb * 1e3), float(offset * 1e3))


def sweep_linearity(path, count, ramp_start):
    """Thresholds and linearity from a wrdata file of the input and count outputs."""
    names = ["vin"] + [f"out{k}" for k in range(1, count + 1)]
    time, values = read_wrdata(path, names)
    ramp = time > ramp_start
    thresholds = extract_thresholds(values["vin"][ramp], [values[f"out{k}"][ramp] for k in range(1, count + 1)])
    return thresholds, threshold_linearity(thresholds)


def linearity_report(thresholds, result):
    """The figure lines that the threshold benches print."""
    lines = [f"threshold{k}_mv = {value * 1e3:.3f}" for k, value in enumerate(thresholds, start=1)]
    lines += [f"inl_lsb = {result.inl_lsb:.4f}", f"dnl_lsb = {result.dnl_lsb:.4f}",
              f"missing_codes = {result.missing_codes}", f"lsb_mv = {result.lsb_mv:.3f}"]
    return lines
