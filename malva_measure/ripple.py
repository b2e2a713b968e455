# Threshold movement under supply ripple, clock running

from typing import NamedTuple

import numpy as np

from .blocks import crossings


class RippleShift(NamedTuple):
    gain: float
    shift_v: float
    movement_v: np.ndarray


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or holds a non-finite value")
    return values


def _holds_in(holds, start, end, count, what):
    chosen = holds[(holds >= start) & (holds <= end)]
    if chosen.size < count:
        raise ValueError(f"{what}: {chosen.size} holds between {start:g} and {end:g} s, {count} needed")
    return chosen[-count:]


def clocked_ripple_shift(time, pins, sampler, sampler_clock, read_delay, high, low, ripple_start, cycles,
                         gain_holds=3):
    """Peak movement at the pins of one clocked sampler's threshold over one ripple period.

    The sampler holds where its own clock terminals (sampler_clock, ckp - ckn)
    fall through zero, and its output (sampler) is read read_delay later.
    high and low are (start, end) windows before the ripple, with the input
    held a few mV above the threshold at two levels. The last gain_holds holds
    of each give the gain from the pins to the reading. From the first hold
    after ripple_start, cycles + 1 holds span one whole ripple period, and at
    each of them the threshold is the pin voltage less the reading over the
    gain. The movement is taken from the threshold at the low level before
    the ripple, less a straight drift through the first and last holds of the
    period, so the ripple must run on until the last of them. Every reading
    must stay positive, because a decision of the other sign changes the
    sampler's memory.
    """
    time, pins, sampler = _finite("time", time), _finite("pins", pins), _finite("sampler", sampler)
    sampler_clock = _finite("sampler clock", sampler_clock)
    if not (pins.shape == sampler.shape == sampler_clock.shape == time.shape):
        raise ValueError("time, pins, sampler and sampler clock differ in length")
    if not read_delay > 0:
        raise ValueError("the read delay must be positive")
    if cycles < 2 or gain_holds < 1:
        raise ValueError("at least two ripple cycles and one hold a level are needed")
    holds = crossings(time, sampler_clock, 0.0, False)

    # gain from the two held levels
    levels = []
    for name, (start, end) in (("high level", high), ("low level", low)):
        chosen = _holds_in(holds, start, end, gain_holds, name)
        levels.append((np.mean(np.interp(chosen, time, pins)),
                       np.mean(np.interp(chosen + read_delay, time, sampler))))
    (pins_high, read_high), (pins_low, read_low) = levels
    if not pins_high > pins_low:
        raise ValueError("the high level does not lie above the low level at the pins")
    if not (read_high > 0 and read_low > 0):
        raise ValueError("a held level reads at or below zero, so it is not above the threshold")
    gain = (read_high - read_low) / (pins_high - pins_low)
    if not gain > 0:
        raise ValueError(f"the sampler reads a gain of {gain:g} from the pins")

    # threshold at each hold of one ripple period
    chosen = holds[holds >= ripple_start][:cycles + 1]
    if chosen.size < cycles + 1:
        raise ValueError(f"ripple period: {chosen.size} holds after {ripple_start:g} s, {cycles + 1} needed")
    readings = np.interp(chosen + read_delay, time, sampler)
    if np.any(readings <= 0):
        raise ValueError(f"ripple period: {np.count_nonzero(readings <= 0)} readings at or below zero")
    threshold = np.interp(chosen, time, pins) - readings / gain

    # movement from the threshold before the ripple
    # The first and last holds fall at the same phase of the ripple, so any
    # difference between them is drift of the input path, which is taken out
    # as a straight line from the start of the ripple.
    before = pins_low - read_low / gain
    drift = (threshold[-1] - threshold[0]) / (chosen[-1] - chosen[0])
    movement = threshold - before - drift * (chosen - ripple_start)
    return RippleShift(float(gain), float(np.max(np.abs(movement))), movement)
