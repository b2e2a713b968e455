#!/usr/bin/env python3
"""Worst INL and offset sigma of mismatch runs of the thresholds bench."""
import csv
import sys
from pathlib import Path

INL_ROW = "threshold_inl_mismatch"
OFFSET_ROW = "threshold_offset"


def sample_values(rows, name):
    return [float(row["value"]) for row in rows if row["row"] == name and " sample " in row["where"]]


def three_sigma_bounds(rows, name):
    """Mean less and plus three sigma, as signoff writes a 3sigma row."""
    values = sorted(float(row["value"]) for row in rows if row["row"] == name and "3sigma" in row["where"])
    if len(values) != 2:
        raise ValueError(f"row {name} holds {len(values)} 3sigma values, expected 2")
    return values


def summarize(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error

    # gather the samples
    inl = sample_values(rows, INL_ROW)
    if len(inl) < 2:
        raise ValueError(f"{path} holds {len(inl)} INL samples")
    low, high = three_sigma_bounds(rows, OFFSET_ROW)
    corners = {row["where"].split(" sample ")[0] for row in rows if " sample " in row["where"]}
    worst = max(range(len(inl)), key=lambda index: inl[index])
    return {
        "corner": ",".join(sorted(corners)),
        "samples": len(inl),
        "worst_inl_lsb": inl[worst],
        "offset_mean_mv": (low + high) / 2,
        "offset_sigma_mv": (high - low) / 6,
    }


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: mismatch_summary.py RUN_FOLDER ...")
    failed = False
    for folder in sys.argv[1:]:
        print(f"mismatch: reading {folder}")
        try:
            result = summarize(folder)
        except ValueError as error:
            print(f"mismatch: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"  {result['corner']}: {result['samples']} samples, worst INL "
              f"{result['worst_inl_lsb']:.4f} LSB, offset mean {result['offset_mean_mv']:.2f} mV, "
              f"sigma {result['offset_sigma_mv']:.2f} mV")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
