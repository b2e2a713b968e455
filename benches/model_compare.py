#!/usr/bin/env python3
"""Model codes against the whole converter's on the conversion bench's stimulus."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_check as check  # noqa: E402
from comparator_report import converter_record  # noqa: E402
from malva_measure import enob  # noqa: E402
from model import simulate  # noqa: E402


def compare(conversion, model, work):
    """Transistor and model codes of one run, the codes that differ, and both ENOBs."""
    transistor = converter_record(conversion)
    params = model / "model.params"
    if not params.exists():
        raise ValueError(f"{params} is missing")
    modelled = np.asarray(simulate.conversion_codes(params, work))
    if modelled.shape != transistor.shape:
        raise ValueError(f"the model gave {modelled.size} codes, the transistors {transistor.size}")
    differ = np.nonzero(modelled != transistor)[0]
    return transistor, modelled, differ, enob(transistor, check.FREQUENCY), enob(modelled, check.FREQUENCY)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the out folder of make model-compare")
    args = parser.parse_args()

    # each run that both benches made
    found = args.folder / "conversion" / "spec" / "conversion"
    runs = sorted(path.name for path in found.iterdir() if path.is_dir()) if found.is_dir() else []
    if not runs:
        sys.exit(f"model_compare: no conversion run in {args.folder}")
    lines = ["| run | codes that differ | transistor ENOB | model ENOB |", "|---|---|---|---|"]
    status = 0
    for run in runs:
        print(f"model_compare: {run}", flush=True)
        try:
            transistor, modelled, differ, bits, model_bits = compare(
                args.folder / "conversion" / "spec" / "conversion" / run,
                args.folder / "model" / "spec" / "model" / run,
                args.folder / "work" / run)
        except ValueError as problem:
            print(f"model_compare: {run}: {problem}")
            lines.append(f"| {run} | not compared: {problem} | | |")
            status = 1
            continue
        shown = ", ".join(f"{n} ({transistor[n]} against {modelled[n]})" for n in differ)
        print(f"  {differ.size} of {transistor.size} codes differ: {shown or 'none'}")
        print(f"  ENOB {bits:.3f} transistors, {model_bits:.3f} model")
        lines.append(f"| {run} | {differ.size}{': ' + shown if shown else ''} | {bits:.3f} | {model_bits:.3f} |")

    # table for the README
    report = args.folder / "report.md"
    report.write_text("\n".join(lines) + "\n")
    print(f"model_compare: wrote {report}")
    sys.exit(status)


if __name__ == "__main__":
    main()
