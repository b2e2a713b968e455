#!/usr/bin/env python3
"""Supply ripple with the clock running."""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from malva_measure import read_wrdata  # noqa: E402
from malva_measure.ripple import clocked_ripple_shift  # noqa: E402
import model_bench  # noqa: E402
from model_bench import (  # noqa: E402
    drawn_instances, flatten, print_cpu_minutes, sampler_clock_nets, simulate_deck, start_block)

# Comparator 8 alone by default. Each comparator adds a clocked segment of
# about 14 ns, which costs several CPU minutes, so thresholds 1 and 15 follow
# only with outer=1 (signoff sim ... --at outer=1).
MIDDLE, OUTER = (8,), (8, 1, 15)

# Held probe: input steps around each threshold's rough place, samplers in track
PROBE_CENTRES = {8: 0.0, 1: -0.355, 15: 0.355}     # EMF, about 177 mV at the pins for 1 and 15
PROBE_OFFSETS = np.arange(-3, 4) * 0.015
PROBE_LEVEL = 0.4e-9

# Clocked segments, one a comparator: a high and a low level for the gain,
# then one whole ripple period at the low level
PERIOD = model_bench.PERIOD
READ_DELAY = model_bench.READ_DELAY
CLOCK_START = 1.0e-9
FIRST_SEGMENT = CLOCK_START + 1.0e-9
LOW_ABOVE = 6e-3                    # pins above the held threshold
HIGH_ABOVE = 10e-3
LEVEL_CYCLES = 8
RIPPLE = (0.01, 100e6)              # amplitude and frequency, 20 mVpp at 100 MHz
RIPPLE_CYCLES = round(1 / RIPPLE[1] / PERIOD)
RIPPLE_POINTS = 100                 # PWL points a ripple period
RIPPLE_OVER = 5                     # points on past the period, then as long a ramp back

# The last hold read falls up to a clock period after the ripple's own period,
# so the ripple runs on for 0.5 ns and the next segment starts after its ramp.
SEGMENT_TAIL = 1.2e-9
EDGE = 20e-12


def deck_text(title, fixture, header, netlist, emf, ripple, vectors, stop, output):
    saved = sorted(set(part for vector in vectors for part in vector.replace("-", " ").split()))
    points = " ".join(f"{time:.9g} {value:.6g}" for time, value in emf)
    supply = " ".join(f"{time:.9g} {value:.6g}" for time, value in ripple)
    # end at an odd instant, because runs that ended on a whole nanosecond
    # stopped with "timestep too small" on their last step
    stop += 0.0123e-9
    deck = f"""{title}
.include {header}
.include {netlist}
vcc vcc vccripple {{vdd}}
vripple vccripple 0 pwl({supply})
vd dpos 0 pwl({points})
{fixture}
.save {' '.join(saved)}

.control
{start_block(f"tran 20p {stop:.9g} 0 100p", "100p")}
wrdata {output} {' '.join(vectors)}
.endc
.end
"""
    return flatten(deck, drawn_instances(deck))


def probe_schedule(comparators):
    """EMF steps of the held probe, and the instant at the end of each step."""
    points, ends, now = [(0.0, 0.0)], [], 0.5e-9
    for comparator in comparators:
        for offset in PROBE_OFFSETS:
            level = PROBE_CENTRES[comparator] + offset
            points += [(now, points[-1][1]), (now + EDGE, level)]
            now += PROBE_LEVEL
            ends.append((comparator, now - 10e-12))
    points.append((now, points[-1][1]))
    return points, ends, now


def probe(folder, header, netlist, comparators):
    """Held thresholds of the comparators, the share of the EMF at the pins and the LSB of the ladder."""
    points, ends, stop = probe_schedule(comparators)
    names = ["emf", "pins", "buffer", "taps"] + [f"sampler{k}" for k in comparators]
    vectors = ["v(dpos)", "v(vinp)-v(vinn)", "v(xfe.bufp)-v(xfe.bufn)", "v(xfe.r1)-v(xfe.r15)"]
    vectors += [f"v(xcmp.m{k}p)-v(xcmp.m{k}n)" for k in comparators]
    flat = [(0.0, 0.0), (stop, 0.0)]
    log = simulate_deck(folder, "probe", deck_text("MALVA ripple probe, clock held", model_bench.fixture_text(),
                                                   header, netlist, points, flat, vectors, stop, "probe.txt"))
    time, values = read_wrdata(folder / "probe.txt", names)

    # values at the end of each step
    at = {name: np.array([np.interp(instant, time, values[name]) for _, instant in ends]) for name in names}
    which = np.array([comparator for comparator, _ in ends])

    # share of the EMF at the pins, buffer gain and LSB
    share = np.polyfit(at["emf"], at["pins"], 1)[0]
    buffer_gain = np.polyfit(at["pins"], at["buffer"], 1)[0]
    if not (0 < share < 1 and buffer_gain > 0):
        raise ValueError(f"the pins take {share:g} of the EMF and the buffer a gain of {buffer_gain:g}")
    lsb = -2 * np.mean(values["taps"]) / 14 / buffer_gain
    if not lsb > 0:
        raise ValueError(f"the ladder gives an LSB of {lsb:g} V")

    # held threshold of each comparator, between the steps around its crossing
    thresholds = {}
    for comparator in comparators:
        mine = which == comparator
        pins, reading = at["pins"][mine], at[f"sampler{comparator}"][mine]
        high = reading > 0
        changes = np.nonzero(high[1:] != high[:-1])[0]
        if changes.size != 1 or high[changes[0]]:
            raise ValueError(f"sampler {comparator} does not rise through zero once over its probe steps")
        index = changes[0]
        thresholds[comparator] = float(pins[index] - reading[index] * (pins[index + 1] - pins[index])
                                       / (reading[index + 1] - reading[index]))
    return thresholds, share, buffer_gain, lsb, log


def clocked_schedule(thresholds, share):
    """EMF, ripple and the windows of each comparator's segment, in the order of thresholds."""
    emf, ripple, windows = [(0.0, 0.0)], [(0.0, 0.0)], {}
    now = FIRST_SEGMENT
    for comparator in thresholds:
        high = (thresholds[comparator] + HIGH_ABOVE) / share
        low = (thresholds[comparator] + LOW_ABOVE) / share
        level = LEVEL_CYCLES * PERIOD
        ripple_start = now + 2 * level
        emf += [(now, emf[-1][1]), (now + EDGE, high), (now + level, high), (now + level + EDGE, low)]
        ripple.append((ripple_start, 0.0))
        for step in range(1, RIPPLE_POINTS + RIPPLE_OVER + 1):
            instant = step / RIPPLE_POINTS / RIPPLE[1]
            ripple.append((ripple_start + instant, RIPPLE[0] * math.sin(2 * math.pi * RIPPLE[1] * instant)))
        ripple.append((ripple[-1][0] + RIPPLE_OVER / RIPPLE_POINTS / RIPPLE[1], 0.0))
        windows[comparator] = ((now, now + level), (now + level, ripple_start), ripple_start)
        now = ripple_start + RIPPLE_CYCLES * PERIOD + SEGMENT_TAIL
    emf.append((now, emf[-1][1]))
    ripple.append((now, 0.0))
    return emf, ripple, windows, now


def clocked_fixture():
    """The model bench's fixture with its clock sources started at CLOCK_START."""
    fixture = model_bench.fixture_text()
    held_start = f" {model_bench.CLOCK_START} 20p"
    if fixture.count(held_start) != 2:
        raise ValueError("the front-end fixture no longer starts its clock sources as the model bench sets")
    return fixture.replace(held_start, f" {CLOCK_START:.9g} 20p")


def clocked(folder, header, netlist, thresholds, share):
    """Each comparator's gain and threshold movement with the clock running."""
    fixture = clocked_fixture()
    clocks = sampler_clock_nets(fixture)

    emf, ripple, windows, stop = clocked_schedule(thresholds, share)
    names = ["pins", "vcc"]
    vectors = ["v(vinp)-v(vinn)", "v(vcc)"]
    for comparator in thresholds:
        positive, negative = clocks[comparator - 1]
        names += [f"sampler{comparator}", f"clock{comparator}"]
        vectors += [f"v(xcmp.m{comparator}p)-v(xcmp.m{comparator}n)", f"v({positive})-v({negative})"]
    log = simulate_deck(folder, "clocked", deck_text("MALVA supply ripple, clock running", fixture, header, netlist,
                                                     emf, ripple, vectors, stop, "clocked.txt"))
    time, values = read_wrdata(folder / "clocked.txt", names)

    # the ripple reaches the supply pins
    swing = np.ptp(values["vcc"][time > FIRST_SEGMENT])
    if abs(swing - 2 * RIPPLE[0]) > 0.1 * RIPPLE[0]:
        raise ValueError(f"the supply swings {swing * 1e3:.2f} mVpp, not {2 * RIPPLE[0] * 1e3:.0f}")

    results = {}
    for comparator in thresholds:
        high, low, ripple_start = windows[comparator]
        try:
            results[comparator] = clocked_ripple_shift(time, values["pins"], values[f"sampler{comparator}"],
                                                       values[f"clock{comparator}"], READ_DELAY, high, low,
                                                       ripple_start, RIPPLE_CYCLES)
        except ValueError as error:
            raise ValueError(f"comparator {comparator}: {error}") from None
    return results, swing, log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    comparators = OUTER if float(os.environ.get("SIGNOFF_OUTER", "0")) == 1 else MIDDLE

    try:
        thresholds, share, buffer_gain, lsb, probe_log = probe(folder, header, netlist, comparators)
        results, swing, clocked_log = clocked(folder, header, netlist, thresholds, share)
        started = [model_bench.start_from_rest(log) for log in (probe_log, clocked_log)]
    except ValueError as error:
        sys.exit(f"ripple_clocked: {error}")

    # report
    print(f"start_from_rest = {max(started)}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"buffer_gain = {buffer_gain:.5f}")
    print(f"supply_ripple_mvpp = {swing * 1e3:.3f}")
    for comparator in comparators:
        name = "" if comparator == 8 else f"_{comparator}"
        result = results[comparator]
        print(f"held_threshold{comparator}_mv = {thresholds[comparator] * 1e3:.3f}")
        print(f"gain_to_sampler{name} = {result.gain:.4f}")
        print(f"threshold_shift{name}_mv = {result.shift_v * 1e3:.5f}")
        print(f"threshold_shift{name}_lsb = {result.shift_v / lsb:.3e}")
    print_cpu_minutes()


if __name__ == "__main__":
    main()
