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


def _record(time, out):
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    if time.shape != out.shape or time.size < 4 or not np.all(np.isfinite(out)) or np.any(np.diff(time) < 0):
        raise ValueError("the output record is short or garbled")
    return time, out


def decision_level(time, out, start, stop, sign, fraction):
    """fraction of the output's peak on the side sign between start and stop."""
    time, out = _record(time, out)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("the record does not reach the window of the swing")
    peak = float(np.max(sign * out[window]))
    if not peak > 0:
        raise ValueError(f"the output never lies on the {sign:+d} side in the window of its swing")
    return fraction * peak


def decision_time(time, out, edge, settled, last, level, sign):
    """Time from the hold edge until the output passes level on the side sign for the last time.

    The level is the same for every overdrive of a cell, because at a small
    overdrive the output has not settled when the next stage holds. The
    crossing must fall between the instant the hold edge has settled and the
    last instant at which the clock is still held, so that neither clock edge
    enters the decision.
    """
    time, out = _record(time, out)
    if not time[0] <= edge < settled < last <= time[-1]:
        raise ValueError("the record does not span the hold")
    if not level > 0:
        raise ValueError("the decision level must be positive")
    window = (time >= edge) & (time <= last)
    if not float(np.interp(last, time, sign * out)) > level:
        raise ValueError(f"the output does not reach its decision level on the {sign:+d} side while the clock "
                         "is held; the overdrive is too small")
    found = crossings(time[window], sign * out[window], level, True)
    if found.size == 0:
        raise ValueError("the output passes its decision level ahead of the hold edge")
    crossing = float(found[-1])
    if crossing < settled:
        raise ValueError("the output decides before its clock edge has settled; the overdrive is too large")
    return crossing - edge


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
