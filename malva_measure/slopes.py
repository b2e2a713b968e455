# Input delay against ramp slope

import numpy as np


class RampDelays:
    """Each comparator's input delay split into d0 + h / s over ramps of slope s."""

    def __init__(self, intrinsic, history):
        self.intrinsic = intrinsic
        self.history = history


def fit_ramp_delays(slopes, delays):
    """Fit delay = d0 + h / slope for each comparator by least squares.

    slopes holds the ramp slopes at the pins in V/s, delays one row of
    delays for each slope. d0 is the delay that a ramp of unbounded slope
    would show, and h, in volts, the threshold lag that a ramp carries from
    the level it started at.
    """
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if slopes.ndim != 1 or slopes.size < 3:
        raise ValueError("three or more ramp slopes are needed")
    if delays.ndim != 2 or delays.shape[0] != slopes.size:
        raise ValueError(f"delays must hold one row for each of the {slopes.size} slopes")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(delays))):
        raise ValueError("slopes and delays must be finite")
    if not np.all(slopes > 0) or np.unique(slopes).size != slopes.size:
        raise ValueError("ramp slopes must be positive and distinct")
    design = np.vstack([np.ones(slopes.size), 1 / slopes]).T
    fit = np.linalg.lstsq(design, delays, rcond=None)[0]
    return RampDelays(fit[0], fit[1])
