#!/usr/bin/env python3
"""Model codes against the whole converter's on the conversion bench's stimulus."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_check as check  # noqa: E402
from comparator_report import converter_record  # noqa: E402
from malva_measure import enob  # noqa: E402
from model import simulate  # noqa: E402


def compare(conversion, model, work, parameters="model.params"):
    """Transistor and model codes of one run, the codes that differ, and both ENOBs."""
    transistor = converter_record(conversion)
    params = model / parameters
    if not params.exists():
        raise ValueError(f"{params} is missing")
    modelled = np.asarray(simulate.conversion_codes(params, work))
    if modelled.shape != transistor.shape:
        raise ValueError(f"the model gave {modelled.size} codes, the transistors {transistor.size}")
    differ = np.nonzero(modelled != transistor)[0]
    return transistor, modelled, differ, enob(transistor, check.FREQUENCY), enob(modelled, check.FREQUENCY)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("conversion", type=Path, help="spec/conversion folder of a conversion run")
    parser.add_argument("model", type=Path, help="spec/model folder of a model run at the same corners and samples")
    parser.add_argument("--params", default="model.params",
                        help="parameter file of each model run, model8.params for 8 GS/s")
    parser.add_argument("--out", type=Path, required=True, help="report in Markdown")
    args = parser.parse_args()

    # each run that both benches made, named without the settings given with --at
    runs = sorted(path.name for path in args.conversion.iterdir() if path.is_dir()) if args.conversion.is_dir() else []
    if not runs:
        sys.exit(f"model_compare: no conversion run in {args.conversion}")
    models = {re.sub(r"_clocked_[0-9.]+", "", path.name): path for path in args.model.iterdir() if path.is_dir()} \
        if args.model.is_dir() else {}
    lines = ["| run | codes that differ (transistor against model) | transistor ENOB | model ENOB |",
             "|---|---|---|---|"]
    status = 0
    for run in runs:
        print(f"model_compare: {run}", flush=True)
        name = re.sub(r"_period_[0-9.]+p", "", run)
        try:
            if name not in models:
                raise ValueError(f"no model run matches {run} in {args.model}")
            transistor, modelled, differ, bits, model_bits = compare(
                args.conversion / run, models[name], args.out.parent / "work" / run, args.params)
        except ValueError as problem:
            print(f"model_compare: {run}: {problem}")
            lines.append(f"| {run} | not compared: {problem} | | |")
            status = 1
            continue
        shown = ", ".join(f"{n} ({transistor[n]} against {modelled[n]})" for n in differ)
        print(f"  {differ.size} of {transistor.size} codes differ: {shown or 'none'}")
        print(f"  ENOB {bits:.3f} transistors, {model_bits:.3f} model")
        lines.append(f"| {run} | {differ.size}{': ' + shown if shown else ''} | {bits:.3f} | {model_bits:.3f} |")

    # table for the user guide
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print(f"model_compare: wrote {args.out}")
    sys.exit(status)


if __name__ == "__main__":
    main()
