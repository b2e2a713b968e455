#!/usr/bin/env python3
"""Thresholds, INL and DNL from the comparator sweep."""
import csv
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from malva_measure import extract_thresholds, read_wrdata, threshold_linearity  # noqa: E402

COMPARATORS = 15
RAMP_START = 2.5e-9         # the input ramp of benches/thresholds.sp starts at 2 ns
SIZES = Path(__file__).resolve().parent.parent / "sizing" / "sizes.csv"


def sized_tail_vdsat():
    """Saturation voltage of the preamplifier tail from the sizing table."""
    try:
        rows = [line for line in SIZES.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read {SIZES}: {error.strerror}") from error
    found = [row["value"] for row in csv.DictReader(rows)
             if (row["block"], row["device"], row["parameter"]) == ("preamp", "tail", "vdsat V")]
    if len(found) != 1:
        raise ValueError(f"{SIZES.name} holds {len(found)} preamp tail vdsat rows, expected 1")
    return float(found[0])


def tail_drain(folder):
    """Lowest preamplifier tail drain at mid-scale, as the deck printed it."""
    path = folder / "tail_drain.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    match = re.fullmatch(r"\s*tail_drain\s*=\s*(\S+)\s*", text)
    if not match:
        raise ValueError(f"{path.name} does not hold one 'tail_drain = value' line")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ValueError(f"{path.name} holds a non-finite drain voltage")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["vin"] + [f"out{k}" for k in range(1, COMPARATORS + 1)]

    # read the sweep
    try:
        time, values = read_wrdata(folder / "thresholds.txt", names)
        ramp = time > RAMP_START
        thresholds = extract_thresholds(values["vin"][ramp], [values[f"out{k}"][ramp] for k in range(1, COMPARATORS + 1)])
        result = threshold_linearity(thresholds)
        margin = tail_drain(folder) - sized_tail_vdsat()
    except ValueError as error:
        sys.exit(f"thresholds: {error}")

    # report
    for k, value in enumerate(thresholds, start=1):
        print(f"threshold{k}_mv = {value * 1e3:.3f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"lsb_mv = {result.lsb_mv:.3f}")
    print(f"offset_mv = {result.offset_mv:.3f}")
    print(f"tail_margin_v = {margin:.4f}")


if __name__ == "__main__":
    main()
