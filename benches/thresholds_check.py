#!/usr/bin/env python3
"""Thresholds, INL and DNL from the comparator sweep."""
import csv
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from malva_measure import linearity_report, sweep_linearity  # noqa: E402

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

    # read the sweep
    try:
        thresholds, result = sweep_linearity(folder / "thresholds.txt", COMPARATORS, RAMP_START)
        margin = tail_drain(folder) - sized_tail_vdsat()
    except ValueError as error:
        sys.exit(f"thresholds: {error}")

    # report
    print("\n".join(linearity_report(thresholds, result)))
    print(f"offset_mv = {result.offset_mv:.3f}")
    print(f"tail_margin_v = {margin:.4f}")


if __name__ == "__main__":
    main()
