# Gray tree checker

import math
import os
import sys
from pathlib import Path

import numpy as np

COMPARATORS = 15
GRAY = ("g3", "g2", "g1", "g0")
OUTPUTS = GRAY + ("rc",)
INPUTS = tuple(f"t{k}" for k in range(1, COMPARATORS + 1))
COLUMNS = ("time", "ck") + INPUTS + ("g0", "g1", "g2", "g3", "rc")
MARGIN_V = 0.1
SETTLE_CYCLES = 2
LATENCIES = range(0, 9)


class CheckError(Exception):
    """The check could not be carried out."""


def thermometer(code):
    """t1..t15 of a valid code 0..15."""
    return tuple(1 if k <= code else 0 for k in range(1, COMPARATORS + 1))


def gray_word(bits):
    """(g3, g2, g1, g0) from t1..t15 by the tree's XOR equations."""
    if len(bits) != COMPARATORS or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"not a thermometer word: {bits}")
    t = (None,) + tuple(bits)
    g3 = t[8]
    g2 = t[4] ^ t[12]
    g1 = (t[2] ^ t[6]) ^ (t[10] ^ t[14])
    g0 = ((t[1] ^ t[3]) ^ (t[5] ^ t[7])) ^ ((t[9] ^ t[11]) ^ (t[13] ^ t[15]))
    return (g3, g2, g1, g0)


def vector_set():
    """The sixteen codes, then each code with one bit flipped."""
    codes = [thermometer(code) for code in range(16)]
    bubbles = []
    for word in codes:
        for k in range(COMPARATORS):
            flipped = list(word)
            flipped[k] ^= 1
            bubbles.append(tuple(flipped))
    return codes + bubbles


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"{path} is empty")
    names = lines[0].split()
    if tuple(names) != COLUMNS:
        raise CheckError(f"{path}: the header names {' '.join(names[:6])} ..., not the tree's columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path}:{number}: can't read '{line[:60]}'") from None
        if len(row) != len(COLUMNS) or not all(map(math.isfinite, row)):
            raise CheckError(f"{path}:{number}: expected {len(COLUMNS)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise CheckError(f"{path} holds no waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def read_levels(path, rows=1):
    """Rows of numbers that the deck echoed, one line each."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = [line.replace('"', " ").split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != rows:
        raise CheckError(f"{path} holds {len(lines)} lines, not {rows}")
    try:
        values = [[float(word) for word in line] for line in lines]
    except ValueError:
        raise CheckError(f"{path}: can't read its numbers") from None
    if not all(line and all(map(math.isfinite, line)) for line in values):
        raise CheckError(f"{path} holds an empty or unfinished line")
    return values


def crossings(time, wave, rising=None):
    """Times where the wave crosses zero, by linear interpolation."""
    sign = wave > 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if rising is not None:
        index = index[sign[index + 1] == rising]
    before, after = wave[index], wave[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def circular_mean(phases, period):
    """Mean of phases within one period, taken on the circle, in [0, period)."""
    angles = 2 * np.pi * np.asarray(phases) / period
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def crossing_phase(edges, times, period):
    """Phase of the crossings after the preceding clock edge, averaged over the run."""
    if len(times) == 0:
        raise CheckError("a wave that should switch never crosses zero")
    return circular_mean((times - edges[0]) % period, period)


def decide(values, margin=MARGIN_V):
    """1 or 0 for each sampled level, or None where the eye is closed to within the margin."""
    return [None if abs(value) < margin else int(value > 0) for value in values]


def count_errors(inputs, outputs, latency, first=SETTLE_CYCLES):
    """Wrong words, and the input words that were compared.

    inputs[k] is the thermometer word of cycle k; outputs[j] is (g3, g2, g1, g0, rc).
    A word is wrong when a Gray bit differs from the equations, any bit is undecided,
    or rc failed to toggle since the previous cycle.
    """
    errors, compared = 0, []
    for k in range(first, len(inputs)):
        j = k + latency
        if j >= len(outputs) or j < 1:
            break
        word, previous = outputs[j], outputs[j - 1]
        if None in inputs[k]:
            raise CheckError(f"input word of cycle {k} is undecided")
        wrong = None in word or tuple(word[:4]) != gray_word(inputs[k])
        wrong = wrong or previous[4] is None or word[4] == previous[4]
        errors += wrong
        compared.append(tuple(inputs[k]))
    return errors, compared


def missing_vectors(compared):
    """Test vectors that the run never compared."""
    seen = set(compared)
    return [vector for vector in vector_set() if vector not in seen]


def find_latency(inputs, outputs, latencies=LATENCIES):
    """(latency, errors, compared inputs) with the fewest wrong words.

    Only latencies at which every test vector reaches the outputs are tried, so a
    broken tree is judged on the whole vector set and never on part of it.
    """
    best = None
    for latency in latencies:
        errors, compared = count_errors(inputs, outputs, latency)
        if not missing_vectors(compared) and (best is None or errors < best[1]):
            best = (latency, errors, compared)
    if best is None:
        raise CheckError("no latency lets the run compare every test vector")
    return best


def check(folder):
    """Figures of one run."""
    folder = Path(folder)
    print(f"reading {folder / 'tree.dat'}")
    waves = read_waves(folder / "tree.dat")
    time = waves["time"]

    # find the rising clock edges
    edges = crossings(time, waves["ck"], rising=True)
    if len(edges) < 10:
        raise CheckError(f"the clock rises only {len(edges)} times")
    period = float(np.median(np.diff(edges)))

    # find where inputs and outputs switch within a period
    input_phase = crossing_phase(edges, np.concatenate([crossings(time, waves[name]) for name in INPUTS]), period)
    input_centre = (input_phase + period / 2) % period
    switching = np.concatenate([crossings(time, waves[name]) for name in OUTPUTS])
    switching = switching[switching > edges[SETTLE_CYCLES]]
    output_phase = crossing_phase(edges, switching, period)
    output_centre = output_phase - period / 2
    print(f"clock period {period * 1e12:.1f} ps, inputs switch {input_phase * 1e12:.0f} ps "
          f"and outputs {output_phase * 1e12:.0f} ps after the rising edge")

    # sample every cycle at the eye centres
    inside = edges[(edges + max(input_centre, output_centre) < time[-1]) & (edges + output_centre > time[0])]
    columns = list(zip(*(decide(np.interp(inside + input_centre, time, waves[name])) for name in INPUTS)))
    levels = np.array([np.interp(inside + output_centre, time, waves[name]) for name in OUTPUTS])
    words = list(zip(*(decide(row) for row in levels)))

    # judge every word at the best latency
    latency, errors, compared = find_latency(columns, words)
    print(f"compared {len(compared)} words at a latency of {latency} cycles")
    eye = float(np.min(np.abs(levels[:, SETTLE_CYCLES + latency:])))
    late = switching[switching > inside[SETTLE_CYCLES + latency - 1]]
    spread = ((late - edges[0]) % period - output_phase + period / 2) % period - period / 2

    # read the device levels that the deck wrote
    vce = read_levels(folder / "vce.txt")[0]
    drain_low, drain_high = read_levels(folder / "drains.txt", rows=2)
    print(f"read the collector-emitter voltages of {len(vce)} HBTs and the drains of {len(drain_low)} tails")
    return {"code_errors": errors, "latency_cycles": latency, "skew_ps": float(np.ptp(spread)) * 1e12,
            "eye_min_v": eye, "vce_max_v": max(vce), "tail_drain_min_v": min(drain_low), "tail_drain_max_v": max(drain_high)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tree_check: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = check(folder)
    except CheckError as error:
        print(f"tree_check: {error}", file=sys.stderr)
        return 1
    print(f"code_errors = {figures['code_errors']}")
    print(f"latency_cycles = {figures['latency_cycles']}")
    print(f"skew_ps = {figures['skew_ps']:.1f}")
    print(f"eye_min_v = {figures['eye_min_v']:.3f}")
    print(f"vce_max_v = {figures['vce_max_v']:.4f}")
    print(f"tail_drain_min_v = {figures['tail_drain_min_v']:.4f}")
    print(f"tail_drain_max_v = {figures['tail_drain_max_v']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
