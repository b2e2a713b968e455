# Block figures of the front end for the real-number model

from typing import NamedTuple

import numpy as np

from .linearity import COMPARATORS, extract_thresholds, rising_crossing

SOURCE_OHM = 50.0
GAIN_SPAN = 0.02            # bufp - bufn either side of a preamplifier crossing for its gain


class BlockFigures(NamedTuple):
    termination_ohm: float
    buffer_gain: float
    buffer_offset_v: float
    tap_difference_v: np.ndarray
    preamp_offset_v: np.ndarray
    preamp_gain: np.ndarray
    sampler_offset_v: np.ndarray
    thresholds_v: np.ndarray


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


def crossings(time, wave, level=0.0, rising=True):
    """Times at which wave passes level in the given direction, interpolated linearly."""
    time, wave = _finite("time", time), _finite("wave", wave) - level
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave need the same length of two or more points")
    above = wave > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def first_crossing(time, wave, level, rising, start, end, what):
    """The first crossing of level between start and end, or ValueError naming what."""
    found = crossings(time, wave, level, rising)
    found = found[(found >= start) & (found <= end)]
    if found.size == 0:
        raise ValueError(f"{what} does not cross {level:g} between {start:g} and {end:g} s")
    return float(found[0])


def block_figures(emf, pins, buffer, taps, outputs, samplers):
    """Input buffer, preamplifier and sampler figures from a slow ramp with the samplers in track.

    emf and pins are the differential source EMF and pin voltage, buffer is
    bufp - bufn, taps holds r_k - r_(16-k), outputs the preamplifier outputs
    and samplers the sampler outputs, one row for each comparator, all on
    the points of one rising ramp. Each preamplifier's offset and gain are
    taken where its output crosses zero, and each sampler's offset is the
    preamplifier output where the sampler's own output crosses zero.
    """
    emf, pins, buffer = _finite("emf", emf), _finite("pins", pins), _finite("buffer", buffer)
    taps, outputs, samplers = (_finite(name, rows) for name, rows in
                               (("taps", taps), ("outputs", outputs), ("samplers", samplers)))
    shape = (COMPARATORS, pins.size)
    if emf.shape != pins.shape or buffer.shape != pins.shape:
        raise ValueError("emf, pins and buffer differ in length")
    if taps.shape != shape or outputs.shape != shape or samplers.shape != shape:
        raise ValueError(f"taps, outputs and samplers must have shape {shape}")
    if not np.all(np.diff(pins) > 0):
        raise ValueError("pin voltage does not rise strictly over the ramp")

    # termination from the pins against the EMF behind 50 ohm
    share = np.polyfit(emf, pins, 1)[0]
    if not 0 < share < 1:
        raise ValueError(f"pins take {share:g} of the EMF")
    termination = SOURCE_OHM * share / (1 - share)

    # input buffer line
    buffer_gain, buffer_offset = np.polyfit(pins, buffer, 1)

    tap_difference = np.empty(COMPARATORS)
    preamp_offset = np.empty(COMPARATORS)
    preamp_gain = np.empty(COMPARATORS)
    sampler_offset = np.empty(COMPARATORS)
    for row in range(COMPARATORS):
        comparator = row + 1

        # preamplifier crossing, offset and gain
        at = rising_crossing(pins, outputs[row], f"preamplifier {comparator}")
        tap_difference[row] = np.interp(at, pins, taps[row])
        crossing = np.interp(at, pins, buffer)
        preamp_offset[row] = crossing - tap_difference[row]
        near = np.abs(buffer - crossing) <= GAIN_SPAN
        if np.count_nonzero(near) < 2:
            raise ValueError(f"preamplifier {comparator} has fewer than two points near its crossing")
        preamp_gain[row] = np.polyfit(buffer[near], outputs[row][near], 1)[0]
        if not preamp_gain[row] > 0:
            raise ValueError(f"preamplifier {comparator} has gain {preamp_gain[row]:g} at its crossing")

    # sampler offsets at the samplers' own crossings
    thresholds = extract_thresholds(pins, samplers)
    for row in range(COMPARATORS):
        sampler_offset[row] = np.interp(thresholds[row], pins, outputs[row])

    return BlockFigures(float(termination), float(buffer_gain), float(buffer_offset), tap_difference,
                        preamp_offset, preamp_gain, sampler_offset, thresholds)


def pole_at(time, wave, start, end, frequency, step=0.1e-12):
    """Time constant of the single pole that attenuates as much as a step response does at frequency.

    The step starts at start and has settled by end. Its derivative on a
    grid of step is the impulse response, whose transform at frequency gives
    the attenuation |H|, and the pole is sqrt(1/|H|^2 - 1) / (2 pi frequency).
    """
    time, wave = _finite("time", time), _finite("wave", wave)
    if not time[0] < start < end <= time[-1]:
        raise ValueError(f"step window {start:g} to {end:g} s lies outside the record")
    base, final = np.interp(start, time, wave), np.interp(end, time, wave)
    if base == final:
        raise ValueError("the wave does not move in the step window")
    grid = np.arange(start, end, step)
    response = np.diff((np.interp(grid, time, wave) - base) / (final - base)) / step
    gain = abs(np.sum(response * np.exp(-2j * np.pi * frequency * (grid[:-1] - start))) * step)
    if not 0 < gain < 1:
        raise ValueError(f"the step response has a gain of {gain:.4f} at {frequency:g} Hz, not one pole's")
    return float(np.sqrt(1 / gain ** 2 - 1) / (2 * np.pi * frequency))


def input_delays(time, pins, outputs, levels, thresholds, ramps):
    """Each comparator's delay from the pins crossing its threshold to outputs[k] crossing levels[k].

    ramps holds (start, end, rising) for each fast ramp with the samplers in
    track, and the delays of all of them are averaged, because a sine passes
    every threshold both ways.
    """
    time, pins, outputs = _finite("time", time), _finite("pins", pins), _finite("outputs", outputs)
    if not ramps:
        raise ValueError("no ramp given")
    result = np.empty(COMPARATORS)
    for row in range(COMPARATORS):
        comparator = row + 1
        delays = []
        for start, end, rising in ramps:
            reached = first_crossing(time, pins, thresholds[row], rising, start, end, "the pin ramp")
            seen = first_crossing(time, outputs[row], levels[row], rising, reached - 20e-12, end,
                                  f"comparator {comparator} output")
            delays.append(seen - reached)
        result[row] = np.mean(delays)
    return result


def apertures(time, pins, outputs, levels, thresholds, pin_clock, sampler_clocks, edge, ramps, pole):
    """Each comparator's sampling instant after the clock edge at the pins, for the model.

    In a fast ramp through full scale, comparator k's input delay is the time
    from the pins crossing its threshold to outputs[k] crossing levels[k]
    (the sampler output in track crossing zero, or the preamplifier output
    crossing its sampler's offset), averaged over the ramps (input_delays).
    The sampler holds where its own clock terminals cross (sampler_clocks
    holds one row of ckp - ckn for each sampler, which falls at the hold),
    after the rising pin clock edge nearest edge. The model's single pole
    already delays the input by pole, so
    aperture = clock delay - input delay + pole.
    """
    time, pin_clock = _finite("time", time), _finite("pin clock", pin_clock)
    sampler_clocks = _finite("sampler clocks", sampler_clocks)
    delays = input_delays(time, pins, outputs, levels, thresholds, ramps)
    edges = crossings(time, pin_clock, 0.0, True)
    if edges.size == 0:
        raise ValueError("the pin clock never rises")
    pin_edge = float(edges[np.argmin(np.abs(edges - edge))])

    result = np.empty(COMPARATORS)
    for row in range(COMPARATORS):
        hold = first_crossing(time, sampler_clocks[row], 0.0, False, pin_edge, pin_edge + 150e-12,
                              f"sampler {row + 1} clock")
        result[row] = (hold - pin_edge) - delays[row] + pole
    return result


class ClockedThresholds(NamedTuple):
    rising: np.ndarray
    falling: np.ndarray

    @property
    def hysteresis(self):
        return self.rising - self.falling


def clocked_thresholds(time, reference, samplers, sampler_clocks, read_delay, lags, ramps, minimum_side=3):
    """Thresholds of the clocked samplers on a slow ramp up and a slow ramp down.

    Each sampler holds where its own clock terminals cross (sampler_clocks,
    one row of ckp - ckn for each sampler, falling at the hold). Its output
    (samplers) is read read_delay after each hold, while it is still
    proportional to the overdrive, and set against the reference, read
    lags[k] before the same hold. The reference is the pin voltage or one
    row a comparator (a preamplifier output). ramps holds (start, end,
    rising). In each ramp the readings must change sign exactly once, with
    minimum_side holds on each side, and the threshold is the reference
    interpolated to the zero of the readings through the two holds around it
    and the one before them.
    """
    time = _finite("time", time)
    samplers, sampler_clocks = _finite("samplers", samplers), _finite("sampler clocks", sampler_clocks)
    reference, lags = _finite("reference", reference), _finite("lags", lags)
    shape = (COMPARATORS, time.size)
    if samplers.shape != shape or sampler_clocks.shape != shape:
        raise ValueError(f"samplers and sampler clocks must have shape {shape}")
    if reference.shape not in (time.shape, shape):
        raise ValueError(f"the reference must have {time.size} points or shape {shape}")
    if lags.shape != (COMPARATORS,):
        raise ValueError(f"lags take {COMPARATORS} values")
    if not read_delay > 0:
        raise ValueError("the read delay must be positive")
    rows = np.broadcast_to(reference, shape)
    directions = [rising for _, _, rising in ramps]
    if sorted(directions) != [False, True]:
        raise ValueError("one rising and one falling ramp are needed")

    found = {True: np.empty(COMPARATORS), False: np.empty(COMPARATORS)}
    for row in range(COMPARATORS):
        comparator = row + 1
        holds = crossings(time, sampler_clocks[row], 0.0, False)
        for start, end, rising in ramps:
            what = f"sampler {comparator}, {'rising' if rising else 'falling'} ramp"

            # read each hold in the ramp
            chosen = holds[(holds - lags[row] >= start) & (holds + read_delay <= end)]
            if chosen.size < 2 * minimum_side:
                raise ValueError(f"{what}: {chosen.size} holds, {2 * minimum_side} needed")
            levels = np.interp(chosen - lags[row], time, rows[row])
            readings = np.interp(chosen + read_delay, time, samplers[row])
            steps = np.diff(levels)
            if not (np.all(steps > 0) if rising else np.all(steps < 0)):
                raise ValueError(f"{what}: the reference does not move one way at the holds")

            # one change of sign, away from the ends
            high = readings > 0
            changes = np.nonzero(high[1:] != high[:-1])[0]
            if changes.size == 0:
                raise ValueError(f"{what}: the readings never change sign")
            if changes.size > 1:
                raise ValueError(f"{what}: the readings change sign {changes.size} times")
            index = changes[0]
            if high[index] == rising:
                raise ValueError(f"{what}: the readings go the wrong way (inverted)")
            if index + 1 < minimum_side or chosen.size - index - 1 < minimum_side:
                raise ValueError(f"{what}: the sign changes within {minimum_side} holds of an end")

            # The hold after the change of sign still follows a decision on the
            # first side, so it and the two before it share one curve, which a
            # parabola of the reference against the readings passes through.
            near = slice(index - 1, index + 2)
            found[rising][row] = np.polyval(np.polyfit(readings[near], levels[near], 2), 0.0)
    return ClockedThresholds(found[True], found[False])
