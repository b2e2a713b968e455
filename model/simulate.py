# MALVA model runs in Icarus

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from malva_measure import code_from_gray, enob_spread, ramp_transition  # noqa: E402
import conversion_check  # noqa: E402

SOURCES = [ROOT / "model" / "malva_model.sv", ROOT / "model" / "model_tb.sv"]
COMPARATORS = 15
SOURCE_OHM = 50.0
PARAMETERS = {
    "termination_ohm": 1,
    "buffer_gain": 1,
    "buffer_offset_v": 1,
    "pole_s": 1,
    "tap_difference_v": COMPARATORS,
    "preamp_offset_v": COMPARATORS,
    "preamp_gain": COMPARATORS,
    "sampler_offset_v": COMPARATORS,
    "aperture_s": COMPARATORS,
    "tau_s": 1,
    "swing_v": 1,
    "latency_cycles": 1,
    "seed": 1,
    "memory_v": COMPARATORS,
    "tau_latch_s": 1,
}
INTEGERS = ("latency_cycles", "seed")
TIME_LIMIT_S = 600

# thresholds
THRESHOLD_RATE_HZ = 5e9
COARSE_EMF_V = 0.6          # the coarse ramp runs from -0.6 to 0.6 V of EMF
COARSE_STEP_V = 1e-3
FINE_STEP_V = 0.018e-3      # EMF step between samples of a fine ramp
FINE_MARGIN_STEPS = 1       # coarse steps added on each side of a fine window
FINE_ROUNDS = 4
CLEAR_SAMPLES = 16          # samples that must read clean before and after a bouncing range

# ENOB
ENOB_AMPLITUDE_V = 0.36
ENOB_FREQUENCY = 31 / 64
ENOB_SAMPLES = 1024
ENOB_PHASES = 16
SETTLED_V = 1e-6

# conversion bench stimulus, as set in benches/conversion.sp
CONVERSION_OVERRANGE = [(0.0, 0.6), (1.95e-9, 0.6), (1.97e-9, -0.6), (2.98e-9, -0.6), (3.0e-9, 0.0)]
CONVERSION_AMPLITUDE_V = 0.36
CONVERSION_FREQUENCY_HZ = 2.421875e9

WORD = re.compile(r"^(\d+) ([01xz]{4})$")


# parameter files

def _check(values):
    names = set(values)
    missing = [name for name in PARAMETERS if name not in names]
    unknown = sorted(names - set(PARAMETERS))
    if missing:
        raise ValueError(f"parameters miss {', '.join(missing)}")
    if unknown:
        raise ValueError(f"unknown parameters {', '.join(unknown)}")
    checked = {}
    for name, count in PARAMETERS.items():
        array = np.atleast_1d(np.asarray(values[name], dtype=float))
        if array.shape != (count,):
            raise ValueError(f"{name} takes {count} values, {array.size} given")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a non-finite value")
        if name in INTEGERS and array[0] != round(array[0]):
            raise ValueError(f"{name} must be an integer")
        checked[name] = float(array[0]) if count == 1 else [float(value) for value in array]
    return checked


def write_params(path, values):
    """Write a parameter file, one 'name value [value ...]' line a parameter."""
    checked = _check(values)
    lines = []
    for name, value in checked.items():
        if name in INTEGERS:
            text = str(int(value))
        elif isinstance(value, list):
            text = " ".join(repr(item) for item in value)
        else:
            text = repr(value)
        lines.append(f"{name} {text}\n")
    Path(path).write_text("".join(lines))


def read_params(path):
    """Parameters of a file as a dict of name to float or list of 15 floats."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read parameter file {path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        name = tokens[0]
        if name in values:
            raise ValueError(f"{path.name} line {number}: {name} given twice")
        try:
            numbers = [float(token) for token in tokens[1:]]
        except ValueError:
            message = f"'{line.strip()}' holds a value that is not a number"
            raise ValueError(f"{path.name} line {number}: {message}") from None
        values[name] = numbers[0] if len(numbers) == 1 else numbers
    try:
        return _check(values)
    except ValueError as problem:
        raise ValueError(f"{path.name}: {problem}") from None


def _parameter_file(params, work):
    if isinstance(params, dict):
        Path(work).mkdir(parents=True, exist_ok=True)
        path = Path(work) / "params.txt"
        write_params(path, params)
        return path, _check(params)
    return Path(params).resolve(), read_params(params)


# Icarus

def _compile(work):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    program = work / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise ValueError("iverilog is not installed") from None
    if result.returncode != 0:
        raise ValueError(f"iverilog failed:\n{result.stderr.strip()}")
    return program


def _run(program, params_path, cycles, arguments):
    """Gray words of one run, one string of four characters a clock, the first at index 0."""
    command = ["vvp", "-n", str(program), f"+model_params={params_path}", f"+cycles={cycles}"]
    command += [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}"
                for name, value in arguments.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S,
                                cwd=program.parent)
    except FileNotFoundError:
        raise ValueError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise ValueError(f"vvp ran longer than {TIME_LIMIT_S} s") from None
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise ValueError("the model stopped: " + " ".join(line.strip() for line in message))

    # parse the words
    words = []
    for line in result.stdout.splitlines():
        match = WORD.match(line.strip())
        if not match or int(match.group(1)) != len(words):
            raise ValueError(f"unexpected line from the model run: '{line.strip()}'")
        words.append(match.group(2))
    if len(words) < cycles:
        raise ValueError(f"the model run printed {len(words)} words, {cycles} asked for")
    return words


def _codes(words, first, count):
    """Codes of count words from index first, which must all be known."""
    chosen = words[first:first + count]
    if len(chosen) != count:
        raise ValueError(f"{len(chosen)} words from index {first}, {count} needed")
    for offset, word in enumerate(chosen):
        if not set(word) <= {"0", "1"}:
            raise ValueError(f"word {first + offset} is {word}, not a Gray word")
    bits = np.array([[int(bit) for bit in word] for word in chosen])
    return code_from_gray(bits[:, 0], bits[:, 1], bits[:, 2], bits[:, 3])


def _settling_cycles(values, period, swing):
    """Clock cycles after which the pole has forgotten its start and every aperture lies in the run."""
    settle = values["pole_s"] * math.log(max(swing, SETTLED_V) / SETTLED_V)
    earliest = min(0.0, min(values["aperture_s"]))
    return math.ceil((settle - earliest) / period) + 1


# thresholds

def _ramp_levels(pwl, instants):
    times, levels = zip(*pwl)
    return np.interp(instants, times, levels)


def _fine_ramps(program, params_path, work, latency, ratio, settle, windows, falling=False):
    """Levels at the pins and codes of one slow ramp through each (low, high) EMF window.

    A falling ramp runs from high to low, and its levels and codes are
    returned in rising order of level.
    """
    period = 1 / THRESHOLD_RATE_HZ
    pwl, spans = [], []
    now = 0.0
    for low, high in windows:
        length = math.ceil((high - low) / FINE_STEP_V)
        start = now + (settle + 1) * period
        end = start + length * period
        if falling:
            pwl += [(now + period, high), (start, high), (end, high - length * FINE_STEP_V)]
        else:
            pwl += [(now + period, low), (start, low), (end, low + length * FINE_STEP_V)]
        spans.append((start, end))
        now = end
    path = work / "fine_ramps.txt"
    path.write_text("".join(f"{time!r} {level!r}\n" for time, level in pwl))

    # Edges sit half a period off the breakpoints, so that every sample falls inside one segment.
    edges = period / 2 + period * np.arange(round(now / period) + 1)
    words = _run(program, params_path, edges.size + latency,
                 {"period": period, "first_edge": period / 2, "stimulus": "pwl", "pwl": str(path)})
    codes = _codes(words, latency, edges.size)
    levels = _ramp_levels(pwl, edges) * ratio
    order = slice(None, None, -1) if falling else slice(None)
    return [(levels[(edges > start) & (edges < end)][order], codes[(edges > start) & (edges < end)][order])
            for start, end in spans]


def thresholds(params, work, falling=False):
    """The fifteen thresholds at the pins in volts, from slow ramps of the EMF at 5 GS/s.

    A coarse ramp over the whole scale finds each comparator's step, then a
    ramp of FINE_STEP_V a sample crosses a window around each of them, all
    rising or, with falling, all falling. A
    window that does not start and end with CLEAR_SAMPLES clean samples is
    widened and run again, because a metastable comparator draws either bit
    and may read clean for a few samples inside its bouncing range.
    """
    work = Path(work).resolve()
    params_path, values = _parameter_file(params, work)
    program = _compile(work)
    latency = int(values["latency_cycles"])
    ratio = values["termination_ohm"] / (values["termination_ohm"] + SOURCE_OHM)
    period = 1 / THRESHOLD_RATE_HZ

    # run a coarse ramp, first sample at one period
    samples = round(2 * COARSE_EMF_V / COARSE_STEP_V)
    duration = (samples + 1) * period
    sign = -1 if falling else 1
    words = _run(program, params_path, samples + latency,
                 {"period": period, "stimulus": "ramp", "from": -sign * COARSE_EMF_V, "to": sign * COARSE_EMF_V,
                  "duration": duration})
    instants = period * np.arange(1, samples + 1)
    emf = sign * (-COARSE_EMF_V + 2 * COARSE_EMF_V * instants / duration)
    codes = _codes(words, latency, samples)
    if falling:
        emf, codes = emf[::-1], codes[::-1]
    coarse = [ramp_transition(emf * ratio, codes, k) for k in range(1, COMPARATORS + 1)]

    # run fine ramps, each after a jump and a hold that lets the pole settle
    settle = _settling_cycles(values, period, COARSE_EMF_V * ratio)
    margins = {k: FINE_MARGIN_STEPS * COARSE_STEP_V for k in range(1, COMPARATORS + 1)}
    result = np.full(COMPARATORS, np.nan)
    problems = {}
    for _ in range(FINE_ROUNDS):
        comparators = [k for k in margins if np.isnan(result[k - 1])]
        if not comparators:
            break
        windows = []
        for k in comparators:
            transition = coarse[k - 1]
            windows.append((min(transition.lowest_high, transition.highest_low) / ratio - margins[k],
                            max(transition.lowest_high, transition.highest_low) / ratio + margins[k]))
        ramps = _fine_ramps(program, params_path, work, latency, ratio, settle, windows, falling)
        for k, (levels, codes) in zip(comparators, ramps):
            try:
                transition = ramp_transition(levels, codes, k)
                if min(transition.low_run, transition.high_run) < CLEAR_SAMPLES:
                    raise ValueError(f"{min(transition.low_run, transition.high_run)} clean samples at an end "
                                     f"of the window, {CLEAR_SAMPLES} needed")
                result[k - 1] = transition.threshold
            except ValueError as problem:
                problems[k] = problem
                margins[k] *= 4
    missing = [k for k in margins if np.isnan(result[k - 1])]
    if missing:
        raise ValueError(f"fine ramp of comparator {missing[0]}: {problems[missing[0]]}")
    return result


# ENOB

def _phase_codes(program, params_path, rate_hz, frequency, phase, cycles, skip):
    words = _run(program, params_path, cycles,
                 {"period": 1 / rate_hz, "stimulus": "sine", "amplitude": ENOB_AMPLITUDE_V,
                  "frequency": frequency * rate_hz, "phase": phase})
    return _codes(words, skip, ENOB_SAMPLES)


def records(params, rate_hz, work, jobs=1, frequency=ENOB_FREQUENCY):
    """Code records of a sine of 0.36 V peak EMF at frequency times the rate, one for each start phase.

    The sine starts at time zero. The 16 start phases at the first sampling
    edge are spread evenly over one phase step of the record (1/64 of the
    input period at 31/64 of the rate), and each record holds 1024 codes
    taken after the pole has settled and the latency has passed.
    """
    work = Path(work).resolve()
    params_path, values = _parameter_file(params, work)
    program = _compile(work)
    period = 1 / rate_hz
    ratio = values["termination_ohm"] / (values["termination_ohm"] + SOURCE_OHM)
    skip = int(values["latency_cycles"]) + _settling_cycles(values, period, ENOB_AMPLITUDE_V * ratio)
    cycles = skip + ENOB_SAMPLES
    distinct = ENOB_SAMPLES // math.gcd(round(frequency * ENOB_SAMPLES), ENOB_SAMPLES)
    phases = 2 * math.pi / distinct * np.arange(ENOB_PHASES) / ENOB_PHASES

    # Threads only wait on their vvp runs, so jobs sets the cores used.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(
            lambda phase: _phase_codes(program, params_path, rate_hz, frequency, float(phase), cycles, skip),
            phases))


def enob(params, rate_hz, work, jobs=1, frequency=ENOB_FREQUENCY):
    """Lowest, mean and highest ENOB over 16 start phases, and the SINAD of the lowest."""
    return enob_spread(records(params, rate_hz, work, jobs, frequency), frequency)


# conversion bench

def conversion_codes(params, work):
    """The 128 codes after latency that the model gives for the stimulus of benches/conversion.sp.

    The codes are picked by the conversion check's own analysis, so that they
    compare code by code with the transistor run.
    """
    work = Path(work).resolve()
    params_path, values = _parameter_file(params, work)
    program = _compile(work)
    latency = int(values["latency_cycles"])
    period = conversion_check.PERIOD
    first_edge = conversion_check.FIRST_EDGE
    sine_start = CONVERSION_OVERRANGE[-1][0]

    path = work / "overrange.txt"
    path.write_text("".join(f"{time!r} {level!r}\n" for time, level in CONVERSION_OVERRANGE))
    last_edge = conversion_check.SINE + 2 * period + conversion_check.SAMPLES * period
    cycles = math.ceil((last_edge - first_edge) / period) + latency
    phase = 2 * math.pi * CONVERSION_FREQUENCY_HZ * (first_edge - sine_start)
    words = _run(program, params_path, cycles,
                 {"period": period, "first_edge": first_edge, "stimulus": "sine",
                  "amplitude": CONVERSION_AMPLITUDE_V, "frequency": CONVERSION_FREQUENCY_HZ, "phase": phase,
                  "start": sine_start, "pwl": str(path)})

    # date each word at the rising edge that puts it out, latency edges after its sampling edge
    codes = _codes(words, latency, cycles - latency)
    instants = first_edge + period * np.arange(latency, cycles)
    found, _, record = conversion_check.analyse(instants, codes, instants[-1])
    if found != latency:
        raise ValueError(f"the overrange step shows a latency of {found} cycles, the parameters give {latency}")
    return record
