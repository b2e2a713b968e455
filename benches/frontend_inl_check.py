#!/usr/bin/env python3
"""Zero crossings, INL and DNL of the preamplifier outputs."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from malva_measure import extract_thresholds, read_wrdata, threshold_linearity  # noqa: E402

COMPARATORS = 15
RAMP_START = 2.5e-9         # the input ramp of benches/frontend_inl.sp starts at 2 ns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["vin"] + [f"out{k}" for k in range(1, COMPARATORS + 1)]

    # read the sweep
    try:
        time, values = read_wrdata(folder / "frontend_inl.txt", names)
        ramp = time > RAMP_START
        thresholds = extract_thresholds(values["vin"][ramp], [values[f"out{k}"][ramp] for k in range(1, COMPARATORS + 1)])
        result = threshold_linearity(thresholds)
    except ValueError as error:
        sys.exit(f"frontend_inl: {error}")

    # report
    for k, value in enumerate(thresholds, start=1):
        print(f"threshold{k}_mv = {value * 1e3:.3f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"lsb_mv = {result.lsb_mv:.3f}")


if __name__ == "__main__":
    main()
