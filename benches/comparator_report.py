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
    fit_shift,
    fit_pin_sine,
    model_enob,
    rising_edges,
)
from malva_measure.sampling import eye_phase  # noqa: E402

COMPARATORS = 15
BRANCH_A = 8                # comparators 1 to 8 sample on clock branch a, the rest on b
MIDDLE = 7                  # index of the mid-scale comparator
SETTLE = 0.5e-9             # left out after the sine starts
LATENCIES = range(0, 4)
PHASES = 64                 # 62 sine periods in 128 samples visit 64 phases twice
SPREAD_FREQUENCY = 61 / 128  # odd, so 128 samples visit 128 phases
PROBLEM = re.compile(r"error|singular|too small|nan|abort|fail", re.IGNORECASE)


def log_problem(folder):
    """First error line of the run log, or else the first line that names a problem."""
    log = folder / "run.log"
    if not log.exists():
        return "no run.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if PROBLEM.search(line)]
    errors = [line for line in lines if line.lower().startswith("error")]
    if errors:
        return errors[0]
    return lines[0] if lines else "no conversion output and no error line in run.log"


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
    names = ["pins", "c1", "c2"] + [f"o{k}" for k in range(1, COMPARATORS + 1)] + [f"t{k}" for k in range(1, COMPARATORS + 1)]
    time, waves = read_wrdata(folder / "comparators.txt", names)
    pins, clocks = waves["pins"], np.array([waves["c1"], waves["c2"]])
    outputs = np.array([waves[f"o{k}"] for k in range(1, COMPARATORS + 1)])
    latches = np.array([waves[f"t{k}"] for k in range(1, COMPARATORS + 1)])
    start, end = check.SINE + SETTLE, time[-1]
    sine = fit_pin_sine(time, pins, check.FREQUENCY / check.PERIOD, start, end)
    preamplifiers, problems = [], {}
    for index, output in enumerate(outputs):
        try:
            preamplifiers.append(fit_comparator(time, output, sine, start, end))
        except ValueError as failure:
            preamplifiers.append(None)
            problems[index] = str(failure)
    delays = np.array([fit.delay if fit else np.nan for fit in preamplifiers])
    if not np.any(np.isfinite(delays)):
        raise ValueError("no preamplifier output crosses zero")
    delays = np.where(np.isfinite(delays), delays, np.nanmedian(delays))

    # take the record's 128 clock source edges and the sampler clock crossings after them
    sine_edge = check.FIRST_EDGE + check.PERIOD * np.ceil((check.SINE + check.PERIOD - check.FIRST_EDGE) / check.PERIOD + 1e-9)
    edges = sine_edge + check.PERIOD * np.arange(check.SAMPLES)
    crossings = np.array([rising_edges(time, clock, edges, check.PERIOD) for clock in clocks])
    branch = np.where(np.arange(COMPARATORS) < BRANCH_A, 0, 1)
    clock_offsets = np.mean(crossings - edges, axis=1)

    # read the latched decisions, at the latency whose codes match the record
    window = time >= start
    toggling = {index: latch for index, latch in enumerate(latches) if np.ptp(np.sign(latch[window])) > 0}
    if not toggling:
        raise ValueError("no latch output changes after the sine starts")
    phase = eye_phase(time, toggling, check.PERIOD, start=start)
    reads = time[0] + phase + check.PERIOD * np.arange(int((time[-1] - time[0] - phase) / check.PERIOD) + 1)
    following = np.searchsorted(reads, crossings[0])
    choices = []
    for latency in LATENCIES:
        if following[-1] + latency >= reads.size:
            continue
        taken = reads[following + latency]
        decisions = np.array([(np.interp(taken, time, latch) > 0).astype(int) for latch in latches])
        choices.append((int(np.count_nonzero(decisions.sum(axis=0) != record)), latency, decisions))
    tree_errors, latency, decisions = min(choices, key=lambda choice: choice[:2])

    # fit one aperture for every comparator, then each one's threshold shift at the sampler
    # A comparator that never changed its decision is only bounded by the
    # samples, so the models keep it out of reach, as the run saw it.
    changes = (decisions.sum(axis=1) > 0) & (decisions.sum(axis=1) < check.SAMPLES)
    unreached = np.where(decisions.sum(axis=1) == 0, np.inf, -np.inf)
    guesses = np.array([fit.threshold if fit else unreached[index] for index, fit in enumerate(preamplifiers)])
    instants = crossings[branch] - delays[:, None]
    aperture, preamplifier_wrong = fit_aperture(sine, guesses, instants, decisions)
    instants = instants + aperture
    shifts = [fit_shift(sine, instants[index], decisions[index], guesses[index]) if fit else None
              for index, fit in enumerate(preamplifiers)]
    thresholds = np.array([guesses[index] + shift.shift if shift is not None and changes[index]
                           else unreached[index] for index, shift in enumerate(shifts)])
    offsets = instants - edges[None, :]
    preamplifier_enob, _ = model_enob(sine, guesses, instants, check.FREQUENCY)
    modelled, _ = model_enob(sine, thresholds, instants, check.FREQUENCY)

    return {
        "error": error, "residual": residual, "enob": bits, "sine": sine,
        "thresholds": thresholds, "offsets": offsets, "instants": offsets.mean(axis=1), "edges": edges,
        "preamplifiers": preamplifiers, "problems": problems, "shifts": shifts,
        "aperture": aperture, "preamplifier_wrong": preamplifier_wrong,
        "latency": latency, "tree_errors": tree_errors, "model_enob": modelled,
        "preamplifier_enob": preamplifier_enob, "clock_offsets": clock_offsets,
    }, None


def swapped_enob(sine, thresholds, offsets, edges):
    return model_enob(sine, thresholds, edges[None, :] + offsets, check.FREQUENCY)[0]


def spread_enob(sine, thresholds, offsets, edges):
    """Model ENOB on a record of 128 phases, each comparator at its mean instant."""
    spread_sine = sine._replace(frequency=SPREAD_FREQUENCY / check.PERIOD)
    return model_enob(spread_sine, thresholds, edges[None, :] + offsets.mean(axis=1)[:, None], SPREAD_FREQUENCY)[0]


def report(name, run, nominal):
    """Print one run's summary and its comparator table against the nominal run."""
    print(f"\n== {name}")
    print(f"code_error_lsb = {run['error']}")
    print(f"max_residual_lsb = {run['residual']:.3f}")
    print(f"enob = {run['enob']:.3f}")
    sine = run["sine"]
    print(f"pin sine: {sine.amplitude * 1e3:.2f} mV peak, offset {sine.offset * 1e3:+.2f} mV, "
          f"rms misfit {sine.rms_error * 1e3:.2f} mV")
    print(f"sampler clocks after the source edge: branch a {run['clock_offsets'][0] * 1e12:.2f} ps, "
          f"branch b {run['clock_offsets'][1] * 1e12:.2f} ps; common aperture {run['aperture'] * 1e12:+.2f} ps")
    print(f"latched codes unlike the output codes: {run['tree_errors']} of {check.SAMPLES}, "
          f"read {run['latency']} periods after the first eye centre")
    wrong = sum(shift.wrong for shift in run["shifts"] if shift)
    print(f"latched decisions unlike the preamplifier model: {run['preamplifier_wrong']} of "
          f"{COMPARATORS * check.SAMPLES}, ENOB {run['preamplifier_enob']:.3f}")
    print(f"latched decisions unlike the model with sampler shifts: {wrong}, ENOB {run['model_enob']:.3f}")

    # sweep a common delay over one step of the record's phases, and a common threshold offset
    edges = run["edges"]
    step = check.PERIOD / check.FREQUENCY / PHASES
    delays = [swapped_enob(sine, run["thresholds"], run["offsets"] + delay, edges)
              for delay in np.linspace(0, step, 27)[:-1]]
    levels = [swapped_enob(sine, run["thresholds"] + level, run["offsets"], edges)
              for level in np.linspace(-15e-3, 15e-3, 61)]
    print(f"model_enob under a common delay of 0 to {step * 1e12:.2f} ps: {min(delays):.3f} to {max(delays):.3f}, "
          f"mean {np.mean(delays):.3f}")

    # model the same comparators on a record whose 128 samples fall on phases of their own
    spread = spread_enob(sine, run["thresholds"], run["offsets"], edges)
    preamplifier = spread_enob(sine, [fit.threshold if fit else threshold
                                      for fit, threshold in zip(run["preamplifiers"], run["thresholds"])],
                               run["offsets"], edges)
    print(f"model_enob at {SPREAD_FREQUENCY * 128:.0f}/128 fs = {spread:.3f}, "
          f"with the preamplifier thresholds {preamplifier:.3f}")
    print(f"model_enob under a common threshold offset of -15 to +15 mV: {min(levels):.3f} to {max(levels):.3f}")

    # swap thresholds and instants with the nominal run's
    if nominal is not run:
        finite = np.isfinite(run["thresholds"]) & np.isfinite(nominal["thresholds"])
        common = float(np.mean(run["thresholds"][finite] - nominal["thresholds"][finite]))
        figures = [
            ("this run's thresholds, nominal instants", run["thresholds"], nominal["offsets"]),
            ("nominal thresholds, this run's instants", nominal["thresholds"], run["offsets"]),
            (f"this run's thresholds less their mean shift of {common * 1e3:+.2f} mV, nominal instants",
             run["thresholds"] - common, nominal["offsets"]),
            ("nominal thresholds moved by that mean shift, nominal instants", nominal["thresholds"] + common,
             nominal["offsets"]),
        ]
        for label, thresholds, offsets in figures:
            print(f"model_enob with {label} = {swapped_enob(sine, thresholds, offsets, edges):.3f}, "
                  f"at {SPREAD_FREQUENCY * 128:.0f}/128 fs {spread_enob(sine, thresholds, offsets, edges):.3f}")

    reference = nominal["instants"][MIDDLE]
    print("comparator  threshold_mv  d_threshold_mv  instant_ps  d_instant_ps  preamp_mv  shift_mv  shift_range_mv  wrong")
    for index in range(COMPARATORS):
        preamplifier, shift = run["preamplifiers"][index], run["shifts"][index]
        instant = (run["instants"][index] - reference) * 1e12
        d_instant = (run["instants"][index] - nominal["instants"][index]) * 1e12
        if shift is None:
            side = "above" if run["thresholds"][index] > 0 else "below"
            print(f"{index + 1:10d}  preamplifier never crosses, threshold {side} the sine: "
                  f"{run['problems'][index]}")
            continue
        if not np.isfinite(run["thresholds"][index]):
            side = "above" if run["thresholds"][index] > 0 else "below"
            print(f"{index + 1:10d}  never changes, {side} {(preamplifier.threshold + shift.shift) * 1e3:.2f}"
                  f"{'':25}{instant:+10.2f}  {d_instant:+12.2f}  {preamplifier.threshold * 1e3:9.2f}")
            continue
        threshold = run["thresholds"][index] * 1e3
        d_threshold = threshold - nominal["thresholds"][index] * 1e3
        print(f"{index + 1:10d}  {threshold:12.2f}  {d_threshold:+14.2f}  {instant:+10.2f}  {d_instant:+12.2f}  "
              f"{preamplifier.threshold * 1e3:9.2f}  {shift.shift * 1e3:+8.1f}  "
              f"{shift.low * 1e3:+6.1f} {shift.high * 1e3:+6.1f}  {shift.wrong:5d}")
    both = np.isfinite(run["thresholds"]) & np.isfinite(nominal["thresholds"])
    d_thresholds = (run["thresholds"][both] - nominal["thresholds"][both]) * 1e3
    d_instants = (run["instants"] - nominal["instants"]) * 1e12
    crossed = [index for index in range(COMPARATORS) if run["preamplifiers"][index] and nominal["preamplifiers"][index]]
    d_preamplifiers = np.array([run["preamplifiers"][index].threshold - nominal["preamplifiers"][index].threshold
                                for index in crossed]) * 1e3
    print(f"mean and rms of the preamplifier threshold differences: {np.mean(d_preamplifiers):+.2f} and "
          f"{np.sqrt(np.mean(d_preamplifiers ** 2)):.2f} mV ({len(crossed)} comparators)")
    print(f"mean and rms of the differences: {np.mean(d_thresholds):+.2f} and "
          f"{np.sqrt(np.mean(d_thresholds ** 2)):.2f} mV ({both.sum()} thresholds), "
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
