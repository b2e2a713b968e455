#!/usr/bin/env python3
"""Codes, latency and code error of the conversion run."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from malva_measure import code_error, code_from_gray, enob, max_residual, read_wrdata, sample_bits  # noqa: E402



def run_period():
    """Clock period of the run: the deck's 200 ps, or the period parameter that signoff sets."""
    text = os.environ.get("SIGNOFF_PERIOD", "200p").strip().lower()
    scale = {"p": 1e-12, "n": 1e-9}.get(text[-1:], 1.0)
    try:
        return float(text.rstrip("pn")) * scale
    except ValueError:
        sys.exit(f"conversion: period parameter '{text}' is not a time")


# Bench timing, as set in benches/conversion.sp
PERIOD = run_period()
FIRST_EDGE = PERIOD / 2 + 10e-12            # clock source crosses its mid-level here, then every period
STEP = FIRST_EDGE + 9 * PERIOD + 50e-12     # input steps from above to below full scale
SINE = 3.0e-9                               # sine starts
FREQUENCY = 31 / 64
SAMPLES = 128
CHECKED = 4                 # overrange words checked on each side of the step
COMPARATORS = 15
PIN_VECTORS = ["pins", "c1", "c2"] + [f"o{k}" for k in range(1, COMPARATORS + 1)] + [f"t{k}" for k in range(1, COMPARATORS + 1)]


def analyse(instants, codes, end):
    """Latency, wrong overrange words and the 128 sine codes after latency.

    instants are the eye-centre times of the output words, codes their
    values, end the last time of the record. Raises ValueError when the
    outputs never read 0000 after the step or the record is too short.
    """
    instants = np.asarray(instants, dtype=float)
    codes = np.asarray(codes)

    # find the latency from the overrange step
    edges = FIRST_EDGE + PERIOD * np.arange(int(end / PERIOD) + 2)
    step_edge = edges[edges > STEP][0]
    low = np.nonzero((codes == 0) & (instants > step_edge))[0]
    if low.size == 0:
        raise ValueError("the outputs never show 0000 after the input steps below full scale")
    first_low = low[0]
    latency = int(round((instants[first_low] - step_edge) / PERIOD))
    if latency < 1:
        raise ValueError(f"latency of {latency} cycles is not causal")

    # check the words on both sides of the step
    before = codes[max(first_low - CHECKED, 0):first_low]
    after = codes[first_low:first_low + CHECKED]
    overrange_errors = int(np.count_nonzero(before != 15) + np.count_nonzero(after != 0)
                           + (CHECKED - before.size) + (CHECKED - after.size))

    # take 128 words of the sine after latency
    sine_edge = edges[edges > SINE + PERIOD][0]
    first = int(np.argmin(np.abs(instants - (sine_edge + latency * PERIOD))))
    record = codes[first:first + SAMPLES]
    if record.size < SAMPLES:
        raise ValueError(f"{record.size} words after latency, {SAMPLES} needed")
    return latency, overrange_errors, record


def sine_span():
    """Clock source edges of the first and the last of the 128 sine samples."""
    first = FIRST_EDGE + PERIOD * np.ceil((SINE + PERIOD - FIRST_EDGE) / PERIOD + 1e-9)
    return first, first + (SAMPLES - 1) * PERIOD


def pin_swing(time, pins):
    """Peak-to-peak differential pin voltage over the span of the 128 sine samples, in V."""
    time = np.asarray(time, dtype=float)
    pins = np.asarray(pins, dtype=float)
    start, end = sine_span()
    if time[0] > start or time[-1] < end:
        raise ValueError(f"the pin record spans {time[0]:g} to {time[-1]:g} s, not the sine samples' {start:g} to {end:g} s")

    # The peaks are read from the simulator's own points, so refuse steps longer
    # than a twentieth of a sine period, which could cut a peak by more than 1.2%.
    inside = (time >= start) & (time <= end)
    span = np.concatenate([[start], time[inside], [end]])
    longest = float(np.max(np.diff(span)))
    if longest > PERIOD / FREQUENCY / 20:
        raise ValueError(f"the pin record has a {longest * 1e12:.1f} ps step inside the sine span")
    values = np.concatenate([np.interp([start, end], time, pins), pins[inside]])
    return float(np.ptp(values))


def pin_vpp_mv(folder):
    """Peak-to-peak pin voltage from the deck's comparators.txt, in mV."""
    time, waves = read_wrdata(Path(folder) / "comparators.txt", PIN_VECTORS)
    return 1e3 * pin_swing(time, waves["pins"])


def judge(record):
    """Code error and residual in LSB, and ENOB, of the 128 sine codes."""
    return code_error(record, FREQUENCY), max_residual(record, FREQUENCY), enob(record, FREQUENCY)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["g0", "g1", "g2", "g3", "clkout"]

    # sample the outputs at the eye centre and judge them
    try:
        time, waves = read_wrdata(folder / "conversion.txt", names)
        instants, bits = sample_bits(time, waves, PERIOD, start=1.0e-9)
        codes = [code_from_gray(bits["g3"][n], bits["g2"][n], bits["g1"][n], bits["g0"][n])
                 for n in range(len(instants))]
        latency, overrange_errors, record = analyse(instants, codes, time[-1])
        error, residual, bits = judge(record)
        swing = pin_vpp_mv(folder)
    except ValueError as problem:
        sys.exit(f"conversion: {problem}")

    # report
    print("codes: " + " ".join(str(c) for c in record))
    print(f"latency_cycles = {latency}")
    print(f"overrange_errors = {overrange_errors}")
    print(f"code_error_lsb = {error:g}")
    print(f"max_residual_lsb = {residual:.3f}")
    print(f"enob = {bits:.3f}")
    print(f"pin_vpp_mv = {swing:.1f}")


if __name__ == "__main__":
    main()
