#!/usr/bin/env python3
"""Metastability of the sampler, slave and first tree latch."""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import regeneration  # noqa: E402
from malva_measure.regeneration import decision_level, hold_edge, slope  # noqa: E402
from malva_measure.blocks import crossings  # noqa: E402

OVERDRIVES_V = (0.01e-3, 0.02e-3, 0.05e-3, 0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3)
STEPS = 26
# The clock of 50% duty holds each cell for 100 ps, so the search takes the
# growth within the hold, where it still has the sign of the input at slow.
SIGN_AT = regeneration.EDGE + 100e-12
STOP = regeneration.EDGE + 370e-12
# The transient from rest failed on its first time point with reltol at 1e-6,
# 2e-6 and 3e-6, and Newton iteration from the nodesets at 1e-6 left the
# sampler without regeneration, so reltol stays at 1e-5.
TOLERANCES = "reltol=1e-5 abstol=1e-15 vntol=1e-9"
FIT_POINTS = 3

# Each stage with its own hold edge and that of the stage which takes its
# decision, as (clock, rising, half periods after the first rising edge at the pins)
STAGES = (("sampler", ("sclock", True, 0), ("lclock", False, 1)),
          ("slave", ("lclock", False, 1), ("tclock", True, 2)),
          ("tree", ("tclock", True, 2), ("tclock", False, 3)))


def edge_of(time, values, clock, rising, halves):
    start = regeneration.EDGE + halves * regeneration.PERIOD / 2
    return hold_edge(time, values[clock], rising, start, start + regeneration.PERIOD / 2)


def stage_decision(time, out, edge, deadline, level, sign):
    """Time from the hold edge to the last crossing of level before the deadline.

    None if the output is not past level at the deadline, and 0 if it was
    past level all along, having been decided while the stage tracked.
    """
    if not float(np.interp(deadline, time, sign * out)) > level:
        return None
    window = (time >= edge) & (time <= deadline)
    found = crossings(time[window], sign * out[window], level, True)
    return float(found[-1]) - edge if found.size else 0.0


def chain(folder, overdrives):
    """Decision times of each stage on both sides, their hold edges and the instants their clocks settled."""
    records = regeneration.read_records(folder, len(overdrives))
    timing, times = {}, {}
    for name, own, after in STAGES:
        times[name] = {}
        for side, sign in (("above", 1), ("below", -1)):
            time, values = records[side][int(np.argmax(overdrives))]
            edge, settled = edge_of(time, values, *own)
            deadline, _ = edge_of(time, values, *after)
            timing[name] = (edge, settled, deadline)
            level = decision_level(time, values[name], edge, deadline, sign, regeneration.FRACTION)
            if level < regeneration.FRACTION * regeneration.LEAST_SWING_V:
                raise ValueError(f"the {name} swings only {level / regeneration.FRACTION:.3g} V at the largest overdrive")
            times[name][side] = {}
            for overdrive, (time, values) in zip(overdrives, records[side]):
                edge, _ = edge_of(time, values, *own)
                deadline, _ = edge_of(time, values, *after)
                times[name][side][overdrive] = stage_decision(time, values[name], edge, deadline, level, sign)
    return timing, times


def extrapolated(decided, settle, window):
    """Overdrive at which a stage's decision time reaches its deadline, from its smallest resolved overdrives.

    None where fewer than FIT_POINTS overdrives leave the stage undecided at
    its own hold edge.
    """
    points = sorted((overdrive, delay) for overdrive, delay in decided.items() if delay is not None and delay > settle)
    if len(points) < FIT_POINTS:
        return None
    points = points[:FIT_POINTS]
    tau = slope([point[0] for point in points], [point[1] for point in points])
    intercept = np.mean([delay + tau * math.log(overdrive) for overdrive, delay in points])
    return tau, math.exp((intercept - window) / tau)


def report(timing, times, taus, swing):
    """Print each stage's band by the model's equation beside the transistors' decisions."""
    exponent = 0.0
    for name, _, _ in STAGES:
        edge, settled, deadline = timing[name]
        exponent += (deadline - edge) / taus[name]
        print(f"{name}_hold_ps = {(deadline - edge) * 1e12:.2f}")
        print(f"{name}_band_uv = {swing * math.exp(-exponent) * 1e6:.4g}")
        for side in ("above", "below"):
            decided = times[name][side]
            late = [overdrive for overdrive, delay in decided.items() if delay is None]
            resolved = [overdrive for overdrive, delay in decided.items() if delay is not None]
            if not resolved:
                raise ValueError(f"the {name} misses its deadline {side} its balance point at every overdrive")
            print(f"{name}_{side}_missed_uv = {max(late) * 1e6 if late else 0:.4g}")
            print(f"{name}_{side}_resolved_uv = {min(resolved) * 1e6:.4g}")
            fit = extrapolated(decided, settled - edge, deadline - edge)
            if fit:
                print(f"{name}_{side}_slope_ps = {fit[0] * 1e12:.3f}")
                print(f"{name}_{side}_extrapolated_uv = {fit[1] * 1e6:.4g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    try:
        # parameters as the model bench measures them
        model = folder / "model"
        model.mkdir(exist_ok=True)
        found, swings, balance = regeneration.run(model, header, netlist)
        tau_s, tau_latch, swing = found["sampler"].tau_s, found["latch"].tau_s, swings["sampler"]

        # the chain on a clock of 50% duty with tight tolerances
        text = regeneration.deck(header, netlist, steps=STEPS,
                                 overdrives={"sampler": OVERDRIVES_V, "latch": OVERDRIVES_V}, stop=STOP,
                                 width=regeneration.PERIOD / 2 - 20e-12, options=TOLERANCES,
                                 title="MALVA sampler, slave and tree latch metastability",
                                 sign_at=SIGN_AT)
        log = regeneration.run_deck(folder, text, "metastability")
        chain_balance, _ = regeneration.balances(log)
        timing, times = chain(folder, OVERDRIVES_V)
    except ValueError as error:
        sys.exit(f"metastability: {error}")

    # decision times against ln(overdrive)
    lines = ["overdrive_v ln_overdrive side " + " ".join(f"{name}_ps" for name, _, _ in STAGES)]
    for side in ("above", "below"):
        for overdrive in OVERDRIVES_V:
            delays = [times[name][side][overdrive] for name, _, _ in STAGES]
            text = " ".join("late" if delay is None else "held" if delay == 0 else f"{delay * 1e12:.3f}"
                            for delay in delays)
            lines.append(f"{overdrive:.3e} {math.log(overdrive):.4f} {side} {text}")
    (folder / "decisions.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # the equation's band at each stage against the transistors
    print(f"sampler_balance_mv = {balance[0] * 1e3:.5f}")
    print(f"chain_balance_mv = {chain_balance * 1e3:.5f}")
    print(f"tau_ps = {tau_s * 1e12:.3f}")
    print(f"tau_latch_ps = {tau_latch * 1e12:.3f}")
    print(f"swing_v = {swing:.4f}")
    try:
        report(timing, times, {"sampler": tau_s, "slave": tau_latch, "tree": tau_latch}, swing)
    except ValueError as error:
        sys.exit(f"metastability: {error}")


if __name__ == "__main__":
    main()
