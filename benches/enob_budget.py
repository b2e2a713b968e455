#!/usr/bin/env python3
"""ENOB of the model with one term of the converter taken out at a time."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import simulate  # noqa: E402

COMPARATORS = 15
TINY_S = 1e-15


def variants(values, held):
    """Parameter sets of the model: all terms, then each term removed in turn."""
    ideal_taps = np.polyval(np.polyfit(np.arange(COMPARATORS), values["tap_difference_v"], 1), np.arange(COMPARATORS))
    found = {"every term": dict(values)}
    found["no decision memory"] = dict(values, memory_v=[0.0] * COMPARATORS)
    found["track-mode sampler offsets, no memory"] = dict(values, memory_v=[0.0] * COMPARATORS,
                                                          sampler_offset_v=held["sampler_offset_v"])
    found["no static offsets (buffer, taps, preamplifiers, samplers)"] = dict(
        values, buffer_offset_v=0.0, tap_difference_v=list(ideal_taps), preamp_offset_v=[0.0] * COMPARATORS,
        sampler_offset_v=[0.0] * COMPARATORS)
    found["equal apertures"] = dict(values, aperture_s=[float(np.mean(values["aperture_s"]))] * COMPARATORS)

    # A flat input keeps the sampling instants: the pole's own delay comes out of every aperture.
    found["flat input path"] = dict(values, pole_s=TINY_S,
                                    aperture_s=[a - values["pole_s"] for a in values["aperture_s"]])
    found["no metastability"] = dict(values, tau_s=TINY_S, tau_latch_s=TINY_S)
    return found


def budget(run, rate, jobs):
    """ENOB, lowest and mean of 16 phases, for each variant of one model run's parameters."""
    name = "model8.params" if rate == 8e9 else "model.params"
    values = simulate.read_params(run / name)
    held = simulate.read_params(run / "held.params")
    rows = {}
    for label, params in variants(values, held).items():
        work = run / "budget" / f"{rate / 1e9:g}" / label.split(" (")[0].replace(" ", "_").replace(",", "")
        print(f"enob_budget: {run.name} at {rate / 1e9:g} GS/s, {label}", flush=True)
        rows[label] = simulate.enob(params, rate, work, jobs)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, nargs="+", help="model bench run folders holding model.params and held.params")
    parser.add_argument("--rate", type=float, default=5e9)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True, help="report in Markdown")
    args = parser.parse_args()

    lines = ["| run | term taken out | lowest ENOB | mean ENOB | gain over every term (lowest) |", "|---|---|---|---|---|"]
    try:
        for run in args.runs:
            rows = budget(run, args.rate, args.jobs)
            base = rows["every term"].lowest
            for label, spread in rows.items():
                lines.append(f"| {run.name} | {label} | {spread.lowest:.3f} | {spread.mean:.3f} | "
                             f"{spread.lowest - base:+.3f} |")
    except ValueError as problem:
        sys.exit(f"enob_budget: {problem}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"enob_budget: wrote {args.out}")


if __name__ == "__main__":
    main()
