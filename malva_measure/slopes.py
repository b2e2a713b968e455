# Input slope at each threshold

import numpy as np


def sine_slopes(thresholds_v, amplitude_v, frequency):
    """Slope in V/s that a sine of amplitude_v and frequency has where it passes each threshold.

    A threshold at or beyond the amplitude is never passed, and gets a slope of zero.
    """
    thresholds_v = np.asarray(thresholds_v, dtype=float)
    if not np.all(np.isfinite(thresholds_v)):
        raise ValueError("thresholds hold a non-finite value")
    if not amplitude_v > 0 or not frequency > 0:
        raise ValueError(f"amplitude {amplitude_v:g} V and frequency {frequency:g} Hz must be positive")
    ratio = np.clip(thresholds_v / amplitude_v, -1.0, 1.0)
    return 2 * np.pi * frequency * amplitude_v * np.sqrt(1.0 - ratio ** 2)


def delays_at(slopes, delays, wanted):
    """Each comparator's input delay at its own wanted slope.

    slopes holds the ramp slopes that were measured, in V/s, and delays one row
    of fifteen delays for each of them. The delay is interpolated linearly in
    the slope and held at the nearest measured slope outside their range.
    """
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    wanted = np.asarray(wanted, dtype=float)
    if slopes.ndim != 1 or slopes.size < 2:
        raise ValueError("two or more measured slopes are needed")
    if delays.shape != (slopes.size, wanted.size):
        raise ValueError(f"delays must have shape {(slopes.size, wanted.size)}, not {delays.shape}")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(delays)) and np.all(np.isfinite(wanted))):
        raise ValueError("slopes, delays and wanted slopes must be finite")
    if not np.all(np.diff(slopes) > 0):
        raise ValueError("measured slopes must rise strictly")
    return np.array([np.interp(wanted[k], slopes, delays[:, k]) for k in range(wanted.size)])
