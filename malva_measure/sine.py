# Sine fit, code error and ENOB

from typing import NamedTuple

import numpy as np

TOP_CODE = 15


class EnobSpread(NamedTuple):
    lowest: float
    mean: float
    highest: float
    sinad_db: float


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    fitted: np.ndarray


def _samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError("need a one-dimensional record of at least 4 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite sample")
    return samples


def _codes(codes):
    codes = _samples(codes)
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > TOP_CODE:
        raise ValueError(f"codes must be integers from 0 to {TOP_CODE}")
    return codes


def fit_sine(samples, frequency):
    """Least-squares fit of amplitude * cos(2 pi f n + phase) + offset.

    frequency is f/fs. The amplitude is never negative.
    """
    samples = _samples(samples)
    if not 0 < frequency < 0.5:
        raise ValueError(f"normalized frequency {frequency} is outside (0, 0.5)")

    angle = 2 * np.pi * frequency * np.arange(samples.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, c), *_ = np.linalg.lstsq(basis, samples, rcond=None)

    # a cos + b sin = A cos(angle + phase) with a = A cos(phase), b = -A sin(phase)
    return SineFit(float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(c), basis @ (a, b, c))


def code_error(codes, frequency):
    """Largest distance in LSB of the codes from the ideal quantization of their best-fit sine."""
    codes = _codes(codes)
    fit = fit_sine(codes, frequency)

    # Refuse a flat record, because a stuck converter fits a flat line and would score 0
    if fit.amplitude < 1:
        raise ValueError(f"best-fit sine of {fit.amplitude:.3g} LSB is too small to judge the codes")

    # Quantize with thresholds at 0.5, 1.5, ... 14.5
    ideal = np.clip(np.floor(fit.fitted + 0.5), 0, TOP_CODE)
    return int(np.max(np.abs(codes - ideal)))


def max_residual(samples, frequency):
    """Largest distance of the samples from their best-fit sine, in the samples' unit."""
    fit = fit_sine(samples, frequency)
    return float(np.max(np.abs(np.asarray(samples, dtype=float) - fit.fitted)))


def sinad_db(codes, frequency):
    """SINAD of a coherent record, rectangular window, every bin but DC and the input counted as noise."""
    codes = _samples(codes)
    length = codes.size
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or not 0 < round(cycles) < length / 2:
        raise ValueError(
            f"{length} samples at f/fs = {frequency} hold {cycles:g} cycles, not an integer below {length // 2}"
        )
    signal_bin = round(cycles)

    # Fold to one-sided power, Nyquist bin once
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2

    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if signal == 0:
        raise ValueError("record has no power at the input frequency")
    if noise == 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))


def enob(codes, frequency):
    return (sinad_db(codes, frequency) - 1.76) / 6.02


def enob_spread(records, frequency):
    """Lowest, mean and highest ENOB of several coherent code records, and the SINAD of the lowest.

    Every record must hold the same number of codes from 0 to 15, as the
    records of one sine taken at several start phases do.
    """
    records = list(records)
    if not records:
        raise ValueError("no record given")
    sinads = []
    for index, record in enumerate(records):
        try:
            codes = _codes(record)
        except ValueError as problem:
            raise ValueError(f"record {index}: {problem}") from None
        if codes.size != np.size(records[0]):
            raise ValueError(f"record {index} holds {codes.size} codes, record 0 holds {np.size(records[0])}")
        sinads.append(sinad_db(codes, frequency))

    # pick the worst record
    sinads = np.array(sinads)
    bits = (sinads - 1.76) / 6.02
    worst = int(np.argmin(bits))
    return EnobSpread(float(bits[worst]), float(np.mean(bits)), float(np.max(bits)), float(sinads[worst]))
