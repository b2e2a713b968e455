#!/usr/bin/env python3
"""Real-number model figures from the front end's own block figures."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from malva_measure import read_wrdata, threshold_linearity  # noqa: E402
from malva_measure.blocks import (  # noqa: E402
    ClockedThresholds,
    apertures,
    block_figures,
    clocked_thresholds,
    input_delays,
    pole_at,
)
from malva_measure.linearity import COMPARATORS  # noqa: E402
from malva_measure.slopes import fit_ramp_delays  # noqa: E402
from model import simulate  # noqa: E402
import regeneration  # noqa: E402
import stress  # noqa: E402

# Stimulus of the front-end deck, EMF in volts behind 2 x 50 ohm
STEP = (0.3e-9, 0.02)       # small step from mid-scale for the input pole
STEP_END = 0.8e-9
FULL = 0.44                 # EMF at the ends of the slow ramp, about 220 mV at the pins
RAMP = (2e-9, 42e-9)        # slow ramp, clock held

# Fast ramps up and down with the clock held, at three slopes of EMF: a fifth
# of the 5 GS/s sine's peak slope, that peak (2.74 mV/ps at the pins) and the
# 8 GS/s sine's peak. Each comparator's input delay is fitted against the
# slope to take out the lag that a ramp carries. The ramps run 350 mV past full scale
# at the pins, so that every sampler output, which lags about 110 mV at slow at
# the middle slope, crosses while the ramp still runs or soon after.
FAST_FULL = 0.7
FAST_SLOPES = (1.096e9, 5.48e9, 8.77e9)
FAST_GAP = 0.2e-9
FAST_START = 42.3e-9


def fast_ramps():
    """Start, end and direction of each fast ramp, slope by slope, and the instant after them."""
    schedule, now = [], FAST_START
    for slope in FAST_SLOPES:
        length = 2 * FAST_FULL / slope
        schedule.append([(now, now + length, True), (now + length + FAST_GAP, now + 2 * length + FAST_GAP, False)])
        now += 2 * (length + FAST_GAP)
    return schedule, now


FAST_RAMPS, FAST_END = fast_ramps()
CLOCK_START = math.ceil((FAST_END + 0.1e-9) / 0.1e-9 - 1e-6) * 0.1e-9   # first rising edge of the clock source
CLOCK_EDGE = CLOCK_START + 0.2e-9   # the edge whose delay to each sampler is taken, the second
PERIOD = 200e-12
RATES = (5e9, 8e9)

# Slow ramps up and down with the clock running, 40 mV of EMF a cycle (about
# 20 mV at the pins), read at each sampler's own hold edge. Ramps of 10 mV a
# cycle at the pins cost about 9 CPU minutes a run; reading every other hold
# of such ramps moved the thresholds by 1.1 mV at most and the memory by 0.8 mV
# (tt nominal and slow draw 7).
CLOCKED_FULL = 0.48
CLOCKED_STEP = 0.04
CLOCKED_SIDE = 2            # holds needed on each side of a crossing
CLOCKED_CYCLES = round(2 * CLOCKED_FULL / CLOCKED_STEP)
CLOCKED_RISE = CLOCK_EDGE + 0.7e-9
CLOCKED_TOP = CLOCKED_RISE + CLOCKED_CYCLES * PERIOD
CLOCKED_FALL = CLOCKED_TOP + 0.4e-9
CLOCKED_END = CLOCKED_FALL + CLOCKED_CYCLES * PERIOD
STOP = CLOCKED_END + 0.1e-9
READ_DELAY = 5e-12          # after the hold, while the sampler output still grows with the overdrive
CLOSED_TAU = 0.1e-12        # regeneration of the model for the clocked thresholds, no metastable band

LATENCY = 3                 # cycles, as the tree bench measures and the tree_latency row holds


def start_block(analysis, step):
    """Operating point by Newton iteration, or from rest in the same draw where that fails."""
    return f"""optran 1 1 1 0 1n 0
let points = 0
{analysis} >& start.log
let points = length(time) >& start_check.log
if points eq 0
  echo "start_from_rest = 1"
  reset
  optran 0 0 0 {step} 200n 0
  {analysis}
else
  echo "start_from_rest = 0"
  shell cat start.log
end
"""


def flatten(text, instances):
    """Names inside a drawn instance as its extracted netlist has them: xfe.xp1.cp becomes xfe.xp1_cp."""
    for instance in instances:
        text = re.sub(rf"\b{instance}\.((?:\w+\.)+)(\w+)",
                      lambda match: f"{instance}.{match[1].replace('.', '_')}{match[2]}", text)
    return text


def drawn_instances(text):
    """Instances in a deck of the cells that the models configuration draws."""
    drawn = stress.drawn_cells(ROOT / "signoff" / "malva.toml")
    return [words[0] for words in (line.split() for line in text.lower().splitlines())
            if words and words[0].startswith("x") and words[-1] in drawn]


def sampler_clock_nets(fixture):
    """Each sampler's own clock terminals (ckp, ckn) as nets of the fixture."""
    cells = stress.read_subcircuits(ROOT / "circuits")
    ports = cells["comparators"]["ports"]
    line = next(words for words in (line.split() for line in fixture.lower().splitlines())
                if words and words[0] == "xcmp")
    nets = dict(zip(ports, line[1:-1]))
    found = {}
    for instance, nodes, model in cells["comparators"]["instances"]:
        if model == "sampler":
            found[int(instance.removeprefix("xs"))] = (nets[nodes[2]], nets[nodes[3]])
    if sorted(found) != list(range(1, COMPARATORS + 1)):
        raise ValueError("the comparator row does not hold samplers xs1 to xs15")
    return [found[k] for k in range(1, COMPARATORS + 1)]


def fixture_text():
    """The held front end of the thresholds bench, with a clock source that starts at CLOCK_START."""
    text = (ROOT / "benches" / "frontend_track.inc").read_text()
    lines = []
    for line in text.splitlines():
        if re.match(r"\.include\s+\$ROOT/circuits/frontend\.sp", line):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(lines) + "\n"
    held = {"vckp ckpx 0 {vdd-0.5}": f"vckp ckpx 0 pulse({{vdd-0.5}} {{vdd}} {CLOCK_START} 20p 20p 80p {PERIOD})",
            "vckn cknx 0 {vdd}": f"vckn cknx 0 pulse({{vdd}} {{vdd-0.5}} {CLOCK_START} 20p 20p 80p {PERIOD})"}
    for old, new in held.items():
        if old not in text:
            raise ValueError(f"the front-end fixture no longer holds '{old}'")
        text = text.replace(old, new)
    return text


def front_deck(header, netlist, stop):
    """The deck that gives every block figure of one draw in one run."""
    fixture = fixture_text()
    points = [(0, 0), (STEP[0], 0), (STEP[0] + 1e-12, STEP[1]), (STEP_END, STEP[1]), (STEP_END + 20e-12, -FULL),
              (RAMP[0], -FULL), (RAMP[1], FULL), (RAMP[1] + 20e-12, -FAST_FULL)]
    for rise, fall in FAST_RAMPS:
        points += [(rise[0], -FAST_FULL), (rise[1], FAST_FULL), (fall[0], FAST_FULL), (fall[1], -FAST_FULL)]
    points += [(CLOCKED_RISE - 0.5e-9, -FAST_FULL), (CLOCKED_RISE - 0.48e-9, -CLOCKED_FULL),
               (CLOCKED_RISE, -CLOCKED_FULL), (CLOCKED_TOP, CLOCKED_FULL), (CLOCKED_FALL, CLOCKED_FULL),
               (CLOCKED_END, -CLOCKED_FULL)]
    emf = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    outputs = " ".join(f"v(o{k}p)-v(o{k}n)" for k in range(1, COMPARATORS + 1))
    samplers = " ".join(f"v(xcmp.m{k}p)-v(xcmp.m{k}n)" for k in range(1, COMPARATORS + 1))
    taps = " ".join(f"v(xfe.r{k})-v(xfe.r{16 - k})" if k != 8 else "v(xfe.r8)-v(xfe.r8)"
                    for k in range(1, COMPARATORS + 1))
    clocks = " ".join(f"v({p})-v({n})" for p, n in sampler_clock_nets(fixture))
    vectors = f"v(dpos) v(vinp)-v(vinn) v(xfe.bufp)-v(xfe.bufn) v(ckp)-v(ckn) {taps} {outputs} {samplers} {clocks}"
    saved = sorted(set(re.findall(r"v\(([^)]+)\)", vectors)))
    deck = f"""MALVA front-end block figures
.include {header}
.include {netlist}
vcc vcc 0 {{vdd}}
vd dpos 0 pwl({emf})
{fixture}
.save {' '.join(f'v({node})' for node in saved)}

.control
{start_block(f"tran 20p {stop} 0 500p", "100p")}
wrdata front.txt {vectors}
.endc
.end
"""
    return flatten(deck, drawn_instances(deck))


def simulate_deck(folder, name, text):
    """Run one deck in ngspice and stop with its log's first error where it failed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"model: running {deck.name}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    trouble = [line for line in lines if re.match(r"\s*(Error|ERROR)\b", line)
               or re.search(r"simulation\(s\) aborted|Timestep too small", line)]
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        sys.exit(f"model: {deck.name} failed: {reason}; see {log}")
    return "\n".join(lines)


def start_from_rest(log):
    found = re.findall(r"(?m)^start_from_rest = ([01])\s*$", log)
    if len(found) != 1:
        raise ValueError("the deck did not say how it started")
    return int(found[0])


class Clocked(NamedTuple):
    pins: ClockedThresholds
    sampler_offsets: ClockedThresholds
    memory_v: np.ndarray


def front_figures(folder, full):
    """Block figures, transistor thresholds, input pole, apertures and clocked thresholds of this draw."""
    names = ["emf", "pins", "buffer", "clock"]
    names += [f"tap{k}" for k in range(1, COMPARATORS + 1)]
    names += [f"out{k}" for k in range(1, COMPARATORS + 1)]
    names += [f"sampler{k}" for k in range(1, COMPARATORS + 1)]
    names += [f"sclock{k}" for k in range(1, COMPARATORS + 1)]
    time, values = read_wrdata(folder / "front.txt", names)
    rows = {kind: np.array([values[f"{kind}{k}"] for k in range(1, COMPARATORS + 1)])
            for kind in ("tap", "out", "sampler", "sclock")}

    # slow ramp, away from its ends
    ramp = (time > RAMP[0] + 0.2e-9) & (time < RAMP[1] - 0.2e-9)
    figures = block_figures(values["emf"][ramp], values["pins"][ramp], values["buffer"][ramp],
                            rows["tap"][:, ramp], rows["out"][:, ramp], rows["sampler"][:, ramp])
    if not full:
        return figures, None, None, None, None

    # input pole from the small step at mid-scale, seen at the output of sampler 8
    # in track, which a sampler holds and regenerates at its edge: for each rate
    # the single pole with the chain's attenuation at that rate's input frequency
    poles = [pole_at(time, rows["sampler"][7], STEP[0], STEP_END - 20e-12, 31 / 64 * rate) for rate in RATES]

    # input delays from the fast ramps of each slope, still in track, to the sampler outputs
    windows = [[(start, end + 100e-12, rising) for start, end, rising in pair] for pair in FAST_RAMPS]
    delays = np.array([input_delays(time, values["pins"], rows["sampler"], np.zeros(COMPARATORS),
                                    figures.thresholds_v, pair) for pair in windows])
    ramps = windows[1]

    # apertures of each rate from the delay that a ramp of unbounded slope would show
    # The delays of every comparator grow as 1/slope, by a lag of 3 to 5 mV that a
    # ramp carries from the level it started at and a sine at 31/64 fs does not:
    # with that lag taken out, 31 of 128 codes differed from the transistors at
    # slow, against 39 with the delays of the peak-slope ramps and 51 with each
    # comparator's delay at the sine's slope at its threshold.
    ratio = figures.termination_ohm / (figures.termination_ohm + simulate.SOURCE_OHM)
    middle = apertures(time, values["pins"], rows["sampler"], np.zeros(COMPARATORS), figures.thresholds_v,
                       values["clock"], rows["sclock"], CLOCK_EDGE, ramps, 0.0)
    clock_delays = middle + delays[1]
    fit = fit_ramp_delays(np.array(FAST_SLOPES) * ratio, delays)
    aperture = [clock_delays - fit.intrinsic + pole for pole in poles]

    # clocked thresholds at the pins, and at each sampler's own input
    # A hold takes the pins as they were one input delay earlier, and the
    # preamplifier output as it was one sampler delay earlier.
    to_sampler = input_delays(time, values["pins"], rows["sampler"], np.zeros(COMPARATORS), figures.thresholds_v,
                              ramps)
    to_preamplifier = input_delays(time, values["pins"], rows["out"], figures.sampler_offset_v,
                                   figures.thresholds_v, ramps)
    slow = [(CLOCKED_RISE, CLOCKED_TOP, True), (CLOCKED_FALL, CLOCKED_END, False)]
    pins = clocked_thresholds(time, values["pins"], rows["sampler"], rows["sclock"], READ_DELAY, to_sampler, slow,
                              CLOCKED_SIDE)
    offsets = clocked_thresholds(time, rows["out"], rows["sampler"], rows["sclock"], READ_DELAY,
                                 to_sampler - to_preamplifier, slow, CLOCKED_SIDE)

    # decision memory at each sampler's input
    # The last decision kicks back into the preamplifier output as well, so
    # the hysteresis is taken against the output that the preamplifier's own
    # line gives for the buffer output, not against the output itself.
    lines = figures.preamp_gain[:, None] * (values["buffer"][None, :] - figures.tap_difference_v[:, None]
                                            - figures.preamp_offset_v[:, None])
    to_buffer = input_delays(time, values["pins"], np.tile(values["buffer"], (COMPARATORS, 1)),
                             figures.tap_difference_v + figures.preamp_offset_v, figures.thresholds_v, ramps)
    memory = clocked_thresholds(time, lines, rows["sampler"], rows["sclock"], READ_DELAY, to_sampler - to_buffer,
                                slow, CLOCKED_SIDE).hysteresis / 2
    return figures, poles, aperture, Clocked(pins, offsets, memory), fit.history


def print_cpu_minutes():
    """CPU minutes of this process and the simulations it ran."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, seed = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", "")

    # Only the slow corner and the nominal runs feed an ENOB or clocked
    # threshold row, so the other draws stop after the held ramp and skip the
    # clocked part and the regeneration, unless the run sets clocked=1 (make
    # model-compare does).
    full = corner == "slow" or not seed or float(os.environ.get("SIGNOFF_CLOCKED", "0")) == 1

    try:
        log = simulate_deck(folder, "front", front_deck(header, netlist, STOP if full else RAMP[1]))
        started_from_rest = start_from_rest(log)
        figures, poles, apertures_of_rate, clocked, ramp_lag = front_figures(folder, full)
        if full:
            regenerations, swings, balance = regeneration.run(folder, header, netlist)
            sampler, latch = regenerations["sampler"], regenerations["latch"]
            tau, tau_latch, swing = sampler.tau_s, latch.tau_s, swings["sampler"]
        else:
            # A slow ramp through the model does not depend on the pole, the
            # apertures or the regeneration, which these runs do not measure,
            # so round values stand in for them.
            poles, apertures_of_rate = [30e-12] * len(RATES), [np.zeros(COMPARATORS)] * len(RATES)
            tau, tau_latch, swing = 5e-12, 5e-12, 0.3

        # model parameters of this draw
        # A run with the clock running takes each sampler's offset from its
        # clocked thresholds, at its own input and in the mean of both ramps.
        values = {
            "termination_ohm": figures.termination_ohm,
            "buffer_gain": figures.buffer_gain,
            "buffer_offset_v": figures.buffer_offset_v,
            "pole_s": poles[0],
            "tap_difference_v": list(figures.tap_difference_v),
            "preamp_offset_v": list(figures.preamp_offset_v),
            "preamp_gain": list(figures.preamp_gain),
            "sampler_offset_v": list(figures.sampler_offset_v),
            "aperture_s": list(apertures_of_rate[0]),
            "tau_s": tau,
            "swing_v": swing,
            "latency_cycles": LATENCY,
            "seed": int(seed or 0) + 1,
            "memory_v": [0.0] * COMPARATORS,
            "tau_latch_s": tau_latch,
        }
        held = folder / "held.params"
        simulate.write_params(held, values)
        params = folder / "model.params"
        if full:
            values["sampler_offset_v"] = list((clocked.sampler_offsets.rising + clocked.sampler_offsets.falling) / 2)
            values["memory_v"] = list(clocked.memory_v)
        simulate.write_params(params, values)
        params8 = folder / "model8.params"
        simulate.write_params(params8, dict(values, pole_s=poles[1], aperture_s=list(apertures_of_rate[1])))

        # thresholds through the model against the transistors' on the held ramp
        print("model: thresholds by a slow ramp through the model", flush=True)
        model_thresholds = np.asarray(simulate.thresholds(held, folder / "thresholds"))
        lsb = threshold_linearity(figures.thresholds_v).lsb_mv * 1e-3
        error = np.abs(model_thresholds - figures.thresholds_v) / lsb
        if full:
            # and with the clock running, each direction
            # The transistors' clocked thresholds are zero crossings of sampler
            # outputs read before they resolve, so the model's are taken with
            # its metastable band closed. A draw inside the band would flip the
            # memory and move a ramp's step by up to the band (1.9 mV at the
            # sampler input for a tau of 20 ps).
            print("model: clocked thresholds through the model", flush=True)
            closed = folder / "clocked.params"
            simulate.write_params(closed, dict(values, tau_s=CLOSED_TAU))
            rising = np.asarray(simulate.thresholds(closed, folder / "clocked_rising"))
            falling = np.asarray(simulate.thresholds(closed, folder / "clocked_falling", falling=True))
            clocked_lsb = threshold_linearity((clocked.pins.rising + clocked.pins.falling) / 2).lsb_mv * 1e-3
            clocked_error = np.maximum(np.abs(rising - clocked.pins.rising),
                                       np.abs(falling - clocked.pins.falling)) / clocked_lsb
            print("model: ENOB at 5 and 8 GS/s over 16 phases", flush=True)
            enob5 = simulate.enob(params, 5e9, folder / "enob5")
            enob8 = simulate.enob(params8, 8e9, folder / "enob8")
    except ValueError as error_text:
        sys.exit(f"model: {error_text}")

    # report
    print(f"start_from_rest = {started_from_rest}")
    print(f"termination_ohm = {figures.termination_ohm:.3f}")
    print(f"buffer_gain = {figures.buffer_gain:.5f}")
    print(f"buffer_offset_mv = {figures.buffer_offset_v * 1e3:.4f}")
    for k in range(COMPARATORS):
        print(f"threshold{k + 1}_mv = {figures.thresholds_v[k] * 1e3:.3f}")
        print(f"threshold{k + 1}_error_lsb = {error[k]:.4f}")
    print(f"threshold_error_lsb = {error.max():.4f}")
    if full:
        print(f"pole_ps = {poles[0] * 1e12:.3f}")
        print(f"pole_8gsps_ps = {poles[1] * 1e12:.3f}")
        print(f"tau_ps = {tau * 1e12:.3f}")
        print(f"tau_above_ps = {sampler.tau_above_s * 1e12:.3f}")
        print(f"tau_below_ps = {sampler.tau_below_s * 1e12:.3f}")
        print(f"tau_side_difference = {sampler.difference:.4f}")
        print(f"sampler_balance_mv = {balance[0] * 1e3:.4f}")
        print(f"tau_latch_ps = {tau_latch * 1e12:.3f}")
        print(f"tau_latch_above_ps = {latch.tau_above_s * 1e12:.3f}")
        print(f"tau_latch_below_ps = {latch.tau_below_s * 1e12:.3f}")
        print(f"tau_latch_side_difference = {latch.difference:.4f}")
        print(f"latch_balance_mv = {balance[1] * 1e3:.4f}")
        print(f"swing_v = {swing:.4f}")
        print(f"aperture_min_ps = {apertures_of_rate[0].min() * 1e12:.3f}")
        print(f"aperture_max_ps = {apertures_of_rate[0].max() * 1e12:.3f}")
        print(f"aperture_8gsps_min_ps = {apertures_of_rate[1].min() * 1e12:.3f}")
        print(f"ramp_lag_max_mv = {ramp_lag.max() * 1e3:.3f}")
        print(f"aperture_8gsps_max_ps = {apertures_of_rate[1].max() * 1e12:.3f}")
        hysteresis = clocked.pins.hysteresis
        for k in range(COMPARATORS):
            print(f"clocked_threshold{k + 1}_rising_mv = {clocked.pins.rising[k] * 1e3:.3f}")
            print(f"clocked_threshold{k + 1}_falling_mv = {clocked.pins.falling[k] * 1e3:.3f}")
            print(f"clocked_threshold{k + 1}_error_lsb = {clocked_error[k]:.4f}")
        print(f"clocked_threshold_error_lsb = {clocked_error.max():.4f}")
        shift = (clocked.pins.rising + clocked.pins.falling) / 2 - figures.thresholds_v
        print(f"clocked_shift_max_mv = {shift[np.argmax(np.abs(shift))] * 1e3:.3f}")
        print(f"hysteresis_max_mv = {hysteresis[np.argmax(np.abs(hysteresis))] * 1e3:.4f}")
        print(f"hysteresis_max_lsb = {np.max(np.abs(hysteresis)) / clocked_lsb:.4f}")
        print(f"enob = {enob5.lowest:.4f}")
        print(f"enob_mean = {enob5.mean:.4f}")
        print(f"enob_highest = {enob5.highest:.4f}")
        print(f"sinad_db = {enob5.sinad_db:.3f}")
        print(f"enob_8gsps = {enob8.lowest:.4f}")
        print(f"enob_8gsps_mean = {enob8.mean:.4f}")
        print(f"enob_8gsps_highest = {enob8.highest:.4f}")
    print_cpu_minutes()


if __name__ == "__main__":
    main()
