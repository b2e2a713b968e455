# Latch regeneration from decision times

from dataclasses import dataclass

import numpy as np

from .blocks import crossings

SETTLED = 0.9           # share of its final level at which a clock edge counts as finished


@dataclass
class Regeneration:
    tau_above_s: float
    tau_below_s: float
    tau_s: float
    difference: float   # |above - below| / mean


def hold_edge(time, clock, rising, start, stop):
    """Crossing of a cell's own differential clock at its hold edge, and the instant that edge has settled."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise ValueError("the record holds too few points around the hold edge")
    found = crossings(time[window], clock[window], 0.0, rising)
    if found.size != 1:
        raise ValueError(f"the clock crosses zero {found.size} times in its hold window, once expected")
    edge = float(found[0])
    sign = 1.0 if rising else -1.0
    level = sign * clock[window]
    final = level[-1]
    late = crossings(time[window], level, SETTLED * final, True)
    late = late[late > edge]
    if final <= 0 or late.size == 0:
        raise ValueError("the clock does not settle after its hold edge")
    return edge, float(late[0])


def decision_time(time, out, edge, settled, stop, fraction):
    """Time from the hold edge until the output, on its final side, passes fraction of its swing.

    The swing is the output's magnitude at stop. A crossing before the clock
    edge has settled would put the edge into the decision, so it is refused.
    """
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    if time.shape != out.shape or time.size < 4 or not np.all(np.isfinite(out)):
        raise ValueError("the output record is short or garbled")
    if not time[0] <= edge < stop <= time[-1]:
        raise ValueError("the record does not span the hold")
    final = float(np.interp(stop, time, out))
    window = (time >= edge) & (time <= stop)
    side = np.sign(final) * out[window]
    found = crossings(time[window], side, fraction * abs(final), True)
    if found.size == 0:
        raise ValueError("the output does not pass its decision level after the hold edge")
    crossing = float(found[-1])
    if crossing < settled:
        raise ValueError("the output decides before its clock edge has settled; the overdrive is too large")
    return crossing - edge, abs(final), int(np.sign(final))


def slope(overdrives, times):
    """tau of t = t0 - tau ln(overdrive), by least squares over three or more overdrives."""
    overdrives, times = np.asarray(overdrives, dtype=float), np.asarray(times, dtype=float)
    if overdrives.shape != times.shape or overdrives.size < 3:
        raise ValueError("three or more overdrives with a decision time each are needed")
    if np.any(overdrives <= 0) or not np.all(np.isfinite(times)):
        raise ValueError("overdrives must be positive and times finite")
    if np.unique(overdrives).size != overdrives.size:
        raise ValueError("overdrives repeat")
    tau = -np.polyfit(np.log(overdrives), times, 1)[0]
    if not tau > 0:
        raise ValueError("the decision time does not fall as the overdrive grows")
    return float(tau)


def regeneration(above, below):
    """Time constant on each side of the balance point from {overdrive: decision time} of each side."""
    tau_above = slope(list(above), list(above.values()))
    tau_below = slope(list(below), list(below.values()))
    tau = (tau_above + tau_below) / 2
    return Regeneration(tau_above, tau_below, tau, abs(tau_above - tau_below) / tau)
