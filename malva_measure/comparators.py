# Comparator thresholds and sampling instants

from typing import NamedTuple

import numpy as np

from .sampling import _crossings
from .sine import enob


class PinSine(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    frequency: float
    rms_error: float

    def value(self, time):
        angle = 2 * np.pi * self.frequency * np.asarray(time, dtype=float) + self.phase
        return self.amplitude * np.sin(angle) + self.offset


class Comparator(NamedTuple):
    threshold: float
    delay: float
    crossings: int
    spread: float


def fit_pin_sine(time, wave, frequency, start, end, step=1e-12):
    """Amplitude, phase and offset of a sine of known frequency, amplitude * sin(2 pi f t + phase) + offset."""
    grid = np.arange(start, end, step)
    if grid.size < 16 or grid[-1] > time[-1] or grid[0] < time[0]:
        raise ValueError(f"window {start:g} to {end:g} s lies outside the record")
    samples = np.interp(grid, time, wave)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, c), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    error = float(np.sqrt(np.mean((samples - basis @ (a, b, c)) ** 2)))
    return PinSine(float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c), frequency, error)


def _wrap(angle):
    return np.mod(np.asarray(angle) + np.pi, 2 * np.pi) - np.pi


def _circular_mean(angles):
    return float(np.angle(np.mean(np.exp(1j * np.asarray(angles)))))


def fit_comparator(time, output, sine, start, end):
    """Effective threshold (at the pins) and delay of one preamplifier from its zero crossings.

    The output is taken as a delayed copy of sine minus the threshold, positive
    above it. Rising crossings then sit at sine phase asin(u) and falling ones
    at pi - asin(u), u the normalized threshold, so their mean phases give the
    delay and the threshold. Band limiting shows up as a threshold farther
    from mid-scale, because a smaller sine reaches the same level later.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    window = (time >= start) & (time <= end)
    instants = _crossings(time[window], output[window])
    if instants.size < 4:
        raise ValueError(f"{instants.size} zero crossings between {start:g} and {end:g} s")

    # split rising and falling crossings
    slope = np.interp(instants + 0.5e-12, time, output) - np.interp(instants - 0.5e-12, time, output)
    omega = 2 * np.pi * sine.frequency
    phases = omega * instants + sine.phase
    rising, falling = phases[slope > 0], phases[slope < 0]
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the output crosses zero in one direction only")
    mean_rising = _circular_mean(rising)
    mean_falling = _circular_mean(falling)

    # solve for the delay, the branch within a quarter period
    shift = float(_wrap(mean_rising + mean_falling - np.pi) / 2)
    level = float(_wrap(mean_rising - shift))
    if abs(level) > np.pi / 2 + 1e-9:
        raise ValueError("crossings fit no copy of the input delayed by less than a quarter period")
    threshold = sine.offset + sine.amplitude * np.sin(level)

    # spread of the crossings about the fit
    residual = np.concatenate([_wrap(rising - shift - level), _wrap(falling - shift - (np.pi - level))])
    spread = float(np.sqrt(np.mean(residual ** 2)) / omega)
    return Comparator(float(threshold), shift / omega, int(instants.size), spread)


def rising_edges(time, clock, edges, period):
    """First rising zero crossing of clock at or after each nominal edge, within one period."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    instants = _crossings(time, clock)
    slope = np.interp(instants + 0.5e-12, time, clock) - np.interp(instants - 0.5e-12, time, clock)
    instants = instants[slope > 0]
    result = np.full(len(edges), np.nan)
    for index, edge in enumerate(edges):
        later = instants[(instants >= edge) & (instants < edge + period)]
        if later.size:
            result[index] = later[0]
    if np.any(np.isnan(result)):
        raise ValueError(f"{int(np.isnan(result).sum())} clock edges without a rising crossing")
    return result


def model_decisions(sine, thresholds, instants):
    """Decisions of ideal comparators, one row per comparator, one column per edge."""
    thresholds = np.asarray(thresholds, dtype=float)[:, None]
    return (sine.value(instants) > thresholds).astype(int)


def fit_aperture(sine, thresholds, instants, decisions, low=-60e-12, high=60e-12, step=0.25e-12):
    """Common shift of every sampling instant that best matches the latched decisions.

    Returns the middle of the widest run of shifts with the fewest
    disagreements, and that count.
    """
    shifts = np.arange(low, high + step / 2, step)
    counts = np.array([np.count_nonzero(model_decisions(sine, thresholds, instants + shift) != decisions)
                       for shift in shifts])
    best = counts.min()
    runs, current = [], []
    for index, count in enumerate(counts):
        if count == best:
            current.append(index)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    widest = max(runs, key=len)
    return float(shifts[widest[len(widest) // 2]]), int(best)


def model_enob(sine, thresholds, instants, frequency):
    """ENOB of the codes that ideal comparators at these thresholds and instants would give."""
    codes = model_decisions(sine, thresholds, instants).sum(axis=0)
    return enob(codes, frequency), codes


class Shift(NamedTuple):
    shift: float
    low: float
    high: float
    wrong: int


def fit_shift(sine, instants, decisions, threshold, span=20e-3, step=0.1e-3):
    """Smallest threshold shift that lets one comparator's model explain its latched decisions best.

    The instants stay as given. Every shift within span either way is scored
    by the decisions it gets wrong, and of those with the fewest, the one
    nearest zero is returned with the lowest and highest of them.
    """
    shifts = np.arange(-span, span + step / 2, step)
    samples = sine.value(np.asarray(instants, dtype=float))
    decisions = np.asarray(decisions).astype(bool)
    wrong = np.count_nonzero((samples[None, :] > threshold + shifts[:, None]) != decisions[None, :], axis=1)
    best = wrong == wrong.min()
    chosen = shifts[best][np.argmin(np.abs(shifts[best]))]
    return Shift(float(chosen), float(shifts[best].min()), float(shifts[best].max()), int(wrong.min()))
