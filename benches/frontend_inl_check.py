#!/usr/bin/env python3
"""Zero crossings, INL and DNL of the preamplifier outputs."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from malva_measure import linearity_report, sweep_linearity  # noqa: E402

COMPARATORS = 15
RAMP_START = 2.5e-9         # the input ramp of benches/frontend_inl.sp starts at 2 ns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # read the sweep
    try:
        thresholds, result = sweep_linearity(folder / "frontend_inl.txt", COMPARATORS, RAMP_START)
    except ValueError as error:
        sys.exit(f"frontend_inl: {error}")

    # report
    print("\n".join(linearity_report(thresholds, result)))


if __name__ == "__main__":
    main()
