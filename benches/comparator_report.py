#!/usr/bin/env python3
"""Comparator thresholds, sampling instants and ENOB of conversion runs."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_check as check  # noqa: E402
from malva_measure import code_from_gray, read_wrdata, sample_bits  # noqa: E402
from malva_measure.comparators import (  # noqa: E402
    fit_aperture,
    fit_comparator,
    fit_pin_sine,
    model_decisions,
    model_enob,
    read_columns,
    rising_edges,
)
from malva_measure.sampling import eye_phase  # noqa: E402

COMPARATORS = 15
BRANCH_A = 8                # comparators 1 to 8 sample on clock branch a, the rest on b
MIDDLE = 7                  # index of the mid-scale comparator
SETTLE = 0.5e-9             # left out after the sine starts
LATENCIES = range(0, 4)
PROBLEM = re.compile(r"error|singular|too small|nan|abort|fail", re.IGNORECASE)


def log_problem(folder):
    """Last line of the run log that names a simulation problem."""
    log = folder / "run.log"
    if not log.exists():
        return "no run.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if PROBLEM.search(line)]
    return lines[-1] if lines else "no conversion output and no error line in run.log"


def converter_record(folder):
    time, waves = read_wrdata(folder / "conversion.txt", ["g0", "g1", "g2", "g3", "clkout"])
    instants, bits = sample_bits(time, waves, check.PERIOD, start=1.0e-9)
    codes = [code_from_gray(bits["g3"][n], bits["g2"][n], bits["g1"][n], bits["g0"][n])
             for n in range(len(instants))]
    _, _, record = check.analyse(instants, codes, time[-1])
    return np.asarray(record)


def analyse_run(folder):
    """Every figure of one run, or None with the reason when it did not finish."""
    if not (folder / "conversion.txt").exists() or not (folder / "comparators.txt").exists():
        return None, log_problem(folder)

    # judge the converter as the checker does
    record = converter_record(folder)
    error, residual, bits = check.judge(record)

    # fit the pin sine and every preamplifier
    time, columns = read_columns(folder / "comparators.txt", 3 + 2 * COMPARATORS)
    pins, clocks = columns[0], columns[1:3]
    outputs, latches = columns[3:3 + COMPARATORS], columns[3 + COMPARATORS:]
    start, end = check.SINE + SETTLE, time[-1]
    sine = fit_pin_sine(time, pins, check.FREQUENCY / check.PERIOD, start, end)
    fits, problems = [], {}
    for index, output in enumerate(outputs):
        try:
            fits.append(fit_comparator(time, output, sine, start, end))
        except ValueError as failure:
            fits.append(None)
            problems[index] = str(failure)

    # An output that never crosses decides the same way at every edge, which an
    # infinite threshold models.
    window = time >= start
    thresholds = np.array([fit.threshold if fit else (np.inf if np.mean(output[window]) < 0 else -np.inf)
                           for fit, output in zip(fits, outputs)])
    delays = np.array([fit.delay if fit else np.nan for fit in fits])
    if not np.any(np.isfinite(delays)):
        raise ValueError("no preamplifier output crosses zero")
    delays = np.where(np.isfinite(delays), delays, np.nanmedian(delays))

    # find each comparator's sampling instant at every edge of the sine
    first = int(np.ceil((start - check.FIRST_EDGE) / check.PERIOD))
    last = int(np.floor((end - check.FIRST_EDGE) / check.PERIOD)) - max(LATENCIES) - 2
    edges = check.FIRST_EDGE + check.PERIOD * np.arange(first, last + 1)
    crossings = np.array([rising_edges(time, clock, edges, check.PERIOD) for clock in clocks])
    branch = np.where(np.arange(COMPARATORS) < BRANCH_A, 0, 1)
    instants = crossings[branch] - delays[:, None]

    # read the latched decisions and pair them with their edges
    toggling = {index: latch for index, latch in enumerate(latches) if index not in problems}
    phase = eye_phase(time, toggling, check.PERIOD, start=start)
    reads = time[0] + phase + check.PERIOD * np.arange(int((time[-1] - time[0] - phase) / check.PERIOD) + 1)
    following = np.searchsorted(reads, crossings[0])
    best = None
    for latency in LATENCIES:
        taken = reads[following + latency]
        decisions = np.array([(np.interp(taken, time, latch) > 0).astype(int) for latch in latches])
        aperture, wrong = fit_aperture(sine, thresholds, instants, decisions)
        if best is None or wrong < best[2]:
            best = (latency, aperture, wrong, decisions)
    latency, aperture, wrong, decisions = best
    disagreements = np.count_nonzero(model_decisions(sine, thresholds, instants + aperture) != decisions, axis=1)

    # keep the 128 edges of the converter's record
    sine_edge = check.FIRST_EDGE + check.PERIOD * np.ceil((check.SINE + check.PERIOD - check.FIRST_EDGE) / check.PERIOD + 1e-9)
    # The checker picks the output word nearest its expected instant, so take the
    # alignment of the latched codes that matches the record best.
    nearest = int(round((sine_edge - edges[0]) / check.PERIOD))
    mismatches = {}
    for offset in range(nearest - 2, nearest + 3):
        if offset >= 0 and offset + check.SAMPLES <= edges.size:
            mismatches[offset] = int(np.count_nonzero(decisions[:, offset:offset + check.SAMPLES].sum(axis=0) != record))
    if not mismatches:
        raise ValueError("the comparator record does not cover the converter's 128 samples")
    offset = min(mismatches, key=lambda key: (mismatches[key], abs(key - nearest)))
    window = slice(offset, offset + check.SAMPLES)
    modelled, _ = model_enob(sine, thresholds, instants[:, window] + aperture, check.FREQUENCY)

    mean_edge = np.mean(crossings - edges, axis=1)
    return {
        "error": error, "residual": residual, "enob": bits, "record": record,
        "sine": sine, "thresholds": thresholds, "delays": delays,
        "instants": mean_edge[branch] - delays, "edge_instants": instants[:, window], "record_edges": edges[window], "aperture": aperture,
        "latency": latency, "disagreements": disagreements, "wrong": wrong,
        "tree_errors": mismatches[offset], "alignment": offset - nearest, "edges": edges.size,
        "model_enob": modelled, "spreads": np.array([fit.spread if fit else np.nan for fit in fits]),
        "problems": problems,
        "clock_skew": mean_edge[1] - mean_edge[0],
    }, None


def report(name, run, nominal):
    """Print one run's summary and its comparator table against the nominal run."""
    print(f"\n== {name}")
    print(f"code_error_lsb = {run['error']}")
    print(f"max_residual_lsb = {run['residual']:.3f}")
    print(f"enob = {run['enob']:.3f}")
    print(f"model_enob = {run['model_enob']:.3f}")
    sine = run["sine"]
    print(f"pin sine: {sine.amplitude * 1e3:.2f} mV peak, offset {sine.offset * 1e3:+.2f} mV, "
          f"rms misfit {sine.rms_error * 1e3:.2f} mV")
    print(f"clock branch b after branch a: {run['clock_skew'] * 1e12:+.2f} ps")
    print(f"latched decisions unlike the model: {run['wrong']} of {COMPARATORS * run['edges']}, "
          f"read {run['latency']} periods after the edge, common aperture {run['aperture'] * 1e12:+.2f} ps")
    print(f"latched thermometer codes unlike the output codes: {run['tree_errors']} of {check.SAMPLES} "
          f"(record {run['alignment']:+d} edges from the expected one)")

    # swap thresholds and instants with the nominal run's
    reference = nominal["instants"][MIDDLE]
    if nominal is not run:
        # carry the nominal instants over as offsets from the clock source edges
        nominal_offsets = nominal["edge_instants"] - nominal["record_edges"] + nominal["aperture"]
        thresholds_only, _ = model_enob(sine, run["thresholds"], run["record_edges"] + nominal_offsets, check.FREQUENCY)
        instants_only, _ = model_enob(sine, nominal["thresholds"], run["edge_instants"] + run["aperture"], check.FREQUENCY)
        shifts = run["thresholds"] - nominal["thresholds"]
        common = np.mean(shifts[np.isfinite(shifts)])
        spread_only, _ = model_enob(sine, run["thresholds"] - common, run["record_edges"] + nominal_offsets, check.FREQUENCY)
        print(f"model_enob with this run's thresholds and nominal instants = {thresholds_only:.3f}")
        print(f"model_enob with nominal thresholds and this run's instants = {instants_only:.3f}")
        print(f"model_enob with this run's thresholds less their mean shift of {common * 1e3:+.2f} mV, "
              f"and nominal instants = {spread_only:.3f}")

    print("comparator  threshold_mv  d_threshold_mv  instant_ps  d_instant_ps  delay_ps  spread_ps  wrong")
    for index in range(COMPARATORS):
        if index in run["problems"]:
            print(f"{index + 1:10d}  not fitted: {run['problems'][index]}")
            continue
        threshold = run["thresholds"][index] * 1e3
        instant = (run["instants"][index] - reference) * 1e12
        d_threshold = threshold - nominal["thresholds"][index] * 1e3
        d_instant = instant - (nominal["instants"][index] - reference) * 1e12
        print(f"{index + 1:10d}  {threshold:12.2f}  {d_threshold:+14.2f}  {instant:+10.2f}  {d_instant:+12.2f}  "
              f"{run['delays'][index] * 1e12:8.2f}  {run['spreads'][index] * 1e12:9.2f}  {run['disagreements'][index]:5d}")
    fitted = [index for index in range(COMPARATORS) if index not in run["problems"] and index not in nominal["problems"]]
    d_thresholds = (run["thresholds"][fitted] - nominal["thresholds"][fitted]) * 1e3
    d_instants = (run["instants"][fitted] - nominal["instants"][fitted]) * 1e12
    print(f"mean and rms of the differences of {len(fitted)} comparators: "
          f"{np.mean(d_thresholds):+.2f} and {np.sqrt(np.mean(d_thresholds ** 2)):.2f} mV, "
          f"{np.mean(d_instants):+.2f} and {np.sqrt(np.mean(d_instants ** 2)):.2f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff sim output folder of the conversion bench")
    parser.add_argument("--corner", default="slow")
    args = parser.parse_args()

    runs = args.folder / "spec" / "conversion"
    names = [args.corner] + sorted((path.name for path in runs.glob(f"{args.corner}_sample_*")),
                                   key=lambda name: int(name.rsplit("_", 1)[1]))
    status = 0

    # analyse the nominal run first, every draw against it
    print(f"analysing {len(names)} runs in {runs}", flush=True)
    results = {}
    for name in names:
        print(f"reading {name}", flush=True)
        try:
            results[name], problem = analyse_run(runs / name)
        except ValueError as failure:
            results[name], problem = None, f"analysis failed: {failure}"
        if results[name] is None:
            print(f"{name}: did not finish ({problem})")
            status = 1
    nominal = results.get(args.corner)
    if nominal is None:
        sys.exit("comparators: the nominal run is missing, so no draw can be compared")
    for name in names:
        if results[name] is not None:
            report(name, results[name], nominal)
    sys.exit(status)


if __name__ == "__main__":
    main()
