# Sampling of differential digital outputs

import math

import numpy as np


def _record(time, waves, period):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be a strictly increasing array of two or more points")
    if not period > 0:
        raise ValueError(f"clock period {period} is not positive")
    if not waves:
        raise ValueError("no waveform given")
    arrays = {}
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise ValueError(f"{name} has {wave.size} points, time has {time.size}")
        arrays[name] = wave
    return time, arrays


def _crossings(time, wave):
    high = wave > 0
    index = np.nonzero(high[:-1] != high[1:])[0]
    before, after = wave[index], wave[index + 1]
    return time[index] + (0.0 - before) * (time[index + 1] - time[index]) / (after - before)


def eye_phase(time, waves, period, start=None):
    """Sampling phase in [0, period) after time[0], farthest from every crossing.

    Only crossings at or after start count, so a start-up transient can be
    left out. Every waveform must cross zero at least once.
    """
    time, waves = _record(time, waves, period)
    start = time[0] if start is None else start

    # Collect crossing phases
    phases = []
    for name, wave in waves.items():
        instants = _crossings(time, wave)
        instants = instants[instants >= start]
        if instants.size == 0:
            raise ValueError(f"{name} never crosses zero after {start:g} s (dead output)")
        phases.append(np.mod(instants - time[0], period))
    phases = np.sort(np.concatenate(phases))

    # Take the centre of the widest gap
    gaps = np.diff(np.append(phases, phases[0] + period))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, period))


def sample_bits(time, waves, period, start=None, count=None):
    """Bits of every waveform at the eye centre, one a clock period.

    Samples are taken at time[0] + phase + n * period for every n that puts
    them between start and the end of the record. With count given, the
    first count samples are returned and a shorter record raises ValueError.
    Returns (instants, bits) with bits a dict of 0/1 integer arrays.
    """
    time, waves = _record(time, waves, period)
    start = time[0] if start is None else start
    phase = eye_phase(time, waves, period, start)

    # Find the sample instants
    offset = time[0] + phase
    slack = 1e-9
    first = math.ceil((start - offset) / period - slack)
    last = math.floor((time[-1] - offset) / period + slack)
    available = max(last - first + 1, 0)
    if count is not None and available < count:
        raise ValueError(f"record holds {available} samples after {start:g} s, {count} requested")
    if available == 0:
        raise ValueError(f"record holds no sample after {start:g} s")
    taken = available if count is None else count
    instants = offset + period * np.arange(first, first + taken)

    bits = {name: (np.interp(instants, time, wave) > 0).astype(int) for name, wave in waves.items()}
    return instants, bits
