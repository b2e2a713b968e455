#!/usr/bin/env python3
"""Datasheet curves from the sign-off runs and the model."""
import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import conversion_check as check  # noqa: E402
from comparator_report import converter_record  # noqa: E402
from malva_measure import enob, enob_spread, fit_sine, sweep_linearity  # noqa: E402
from model import simulate  # noqa: E402

CORNERS = ["tt", "slow", "slow_cold", "fast"]
RAMP_START = 2.5e-9         # the thresholds bench's ramp starts at 2 ns
SIZE = (6.4, 3.6)


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("curves: the project is not a git checkout, so the plots cannot name their run")
    return done.stdout.strip()


def lowest_draw(runs):
    """model.params of the slow draw with the lowest model ENOB in the run's values.csv."""
    with open(runs / "values.csv", newline="") as table:
        draws = [(float(row["value"]), row["where"]) for row in csv.DictReader(table) if row["row"] == "model_enob"]
    if not draws:
        raise ValueError(f"no model_enob row in {runs / 'values.csv'}")
    where = min(draws)[1]
    return runs / "model" / where.replace(" ", "_") / "model.params", where


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"curves: wrote {path}")


def thresholds(runs, out, note):
    """The fifteen thresholds and their INL at each corner, from the thresholds bench."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    k = np.arange(1, 16)
    for corner in CORNERS:
        found, result = sweep_linearity(runs / "thresholds" / corner / "thresholds.txt", 15, RAMP_START)
        left.plot(k, found * 1e3, "o-", markersize=3, label=f"{corner}, {result.lsb_mv:.2f} mV LSB")
        line = np.polyval(np.polyfit(k, found, 1), k)
        right.plot(k, (found - line) / (result.lsb_mv * 1e-3), "o-", markersize=3, label=corner)
    left.set(xlabel="threshold k", ylabel="threshold at the pins (mV)")
    right.set(xlabel="threshold k", ylabel="INL (LSB)", ylim=(-0.3, 0.3))
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(figure, out / "thresholds.png", note)


def codes(runs, out, note):
    """The transistor codes at tt over their best-fit sine, folded onto one input period."""
    record = converter_record(runs / "conversion" / "tt")
    fit = fit_sine(record, check.FREQUENCY)
    phase = np.mod(2 * np.pi * check.FREQUENCY * np.arange(record.size) + fit.phase, 2 * np.pi)
    dense = np.linspace(0, 2 * np.pi, 400)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(dense / (2 * np.pi), fit.amplitude * np.cos(dense) + fit.offset, color="0.6", linewidth=0.8,
              label="best-fit sine")
    axis.plot(phase / (2 * np.pi), record, "o", markersize=3, label="the 128 codes after latency")
    axis.set(xlabel="phase of the input (periods)", ylabel="code", ylim=(-0.5, 15.5))
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    save(figure, out / "codes.png", note)


def spectrum(params, out, note, work):
    """The model's spectrum at 5 GS/s, at its lowest-ENOB phase."""
    records = simulate.records(params, 5e9, work / "spectrum")
    result = enob_spread(records, check.FREQUENCY)
    record = np.asarray(min(records, key=lambda codes: enob(codes, check.FREQUENCY)), dtype=float)
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / record.size * 5e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, power_db, linewidth=0.7)
    axis.set(xlabel="frequency (MHz)", ylabel="power (dB of the input)", ylim=(-80, 5),
             title=f"ENOB {result.lowest:.2f} bit, SINAD {result.sinad_db:.1f} dB")
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png", note)


def enob_against_frequency(params, out, note, work):
    """The model's ENOB at 5 GS/s against the input frequency."""
    cycles = [31, 63, 127, 191, 255, 319, 383, 447, 496]
    points = [simulate.enob(params, 5e9, work / f"cycles{m}", frequency=m / 1024) for m in cycles]
    frequency = np.array(cycles) / 1024 * 5e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, [p.lowest for p in points], "o-", markersize=3, label="lowest of 16 phases")
    axis.plot(frequency, [p.mean for p in points], "s--", markersize=3, label="mean")
    axis.axhline(3.4, color="0.5", linewidth=0.7)
    axis.set(xlabel="input frequency (MHz)", ylabel="ENOB (bit)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out / "enob_frequency.png", note)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "malva" / "spec",
                        help="the spec folder of a signoff run of signoff/malva.toml")
    parser.add_argument("--model", type=Path,
                        help="model.params of a model run, default the slow draw with the lowest model ENOB")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "curves")
    args = parser.parse_args()
    note = f"signoff run of revision {revision()}"

    # draw each curve
    try:
        params, where = (args.model, args.model.parent.name) if args.model else lowest_draw(args.runs)
        thresholds(args.runs, args.out, f"{note}, thresholds bench")
        codes(args.runs, args.out, f"{note}, conversion bench at tt")
        spectrum(params, args.out, f"model with the block figures of {where}, {note}", args.work)
        enob_against_frequency(params, args.out, f"model with the block figures of {where}, {note}", args.work)
    except (OSError, ValueError) as problem:
        sys.exit(f"curves: {problem}")


if __name__ == "__main__":
    main()
