# Real-number model tests

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import simulate  # noqa: E402
from malva_measure import code_from_gray, gray_from_thermometer  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
RATE = 5e9
FIN = 31 / 64
PIN_AMPLITUDE = 0.18
LSB = 0.025
LATE_S = 20e-12
EARLY_S = -15e-12
SAFE_V = 50e-6


def static_thresholds(values):
    """[(r_k - r_(16-k)) + P_k + S_k / G_k - B_off] / B_gain, at the pins."""
    taps = np.array(values["tap_difference_v"])
    preamp = np.array(values["preamp_offset_v"])
    sampler = np.array(values["sampler_offset_v"])
    gain = np.array(values["preamp_gain"])
    return (taps + preamp + sampler / gain - values["buffer_offset_v"]) / values["buffer_gain"]


# Thresholds of the composed front end

@pytest.mark.parametrize("case", ["model_composition.txt", "model_composition_swapped.txt"])
def test_thresholds_compose_gain_and_offsets(case, tmp_path):
    print(f"slow ramps through the model with {case}")
    values = simulate.read_params(CASES / case)
    found = simulate.thresholds(CASES / case, tmp_path)
    expected = static_thresholds(values)
    print("thresholds (mV):", " ".join(f"{value * 1e3:.3f}" for value in found))
    assert np.max(np.abs(found - expected)) < 0.05e-3

    # the gain of 0.8 or 1.3 moves comparators 4 and 11 away from a gain of 1 by millivolts
    unit_gain = dict(values, preamp_gain=[1.0] * 15)
    moved = np.abs(static_thresholds(unit_gain) - expected)
    assert moved[3] > 1e-3 and moved[10] > 0.9e-3


@pytest.mark.parametrize("order", [1, -1])
def test_memory_splits_rising_and_falling_thresholds(order, tmp_path):
    print(f"slow ramps up and down through the model with a decision memory of 0.3 to 2.1 mV, order {order}")
    values = simulate.read_params(CASES / "model_composition.txt")
    memory = np.linspace(0.3e-3, 2.1e-3, 15)[::order]
    values["memory_v"] = list(memory)
    rising = simulate.thresholds(values, tmp_path / "rising")
    falling = simulate.thresholds(values, tmp_path / "falling", falling=True)

    # the last decision moves the threshold by the memory at the sampler's input
    shift = memory / np.array(values["preamp_gain"]) / values["buffer_gain"]
    assert rising == pytest.approx(static_thresholds(values) + shift, abs=0.05e-3)
    assert falling == pytest.approx(static_thresholds(values) - shift, abs=0.05e-3)


def load_faulty_simulate(tmp_path, patch):
    """simulate.py from a copy of model/ with a planted fault applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("faulty_simulate", copy / "model" / "simulate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_composition_catches_gain_on_taps(tmp_path):
    print("planted fault: the preamplifier gain divides the tap difference")
    faulty = load_faulty_simulate(tmp_path, "model_gain_divides_taps.patch")
    values = simulate.read_params(CASES / "model_composition.txt")
    found = faulty.thresholds(CASES / "model_composition.txt", tmp_path / "work")
    errors = np.abs(found - static_thresholds(values))
    print("errors (mV):", " ".join(f"{value * 1e3:.3f}" for value in errors))
    assert np.max(errors) > 10e-3
    assert np.argmax(errors) == 3


# ENOB of an ideal model

CONVERSION_INSTANTS = 110e-12 + 200e-12 * np.arange(16, 144)


def conversion_pins(shift=0.0):
    """Pin voltages at the sampling edges from 3.31 ns, shifted by an aperture, the sine starting at 3.0 ns."""
    return PIN_AMPLITUDE * np.sin(2 * np.pi * 2.421875e9 * (CONVERSION_INSTANTS + shift - 3.0e-9))


def sample_angles(late=0.0):
    """Angles of the sine at every sample of every start phase that enob() runs."""
    phases = 2 * np.pi / 64 * np.arange(16) / 16
    n = np.arange(64)
    return phases[:, None] + 2 * np.pi * FIN * (n[None, :] + late * RATE)


def safe_thresholds(levels):
    """Thresholds near k - 8 LSB, each in the middle of the widest gap between the sampled levels nearby."""
    levels = np.unique(np.round(levels, 12))
    thresholds = []
    for k in range(1, 16):
        nominal = (k - 8) * LSB
        window = levels[np.abs(levels - nominal) < 1e-3]
        gaps = np.diff(window)
        widest = int(np.argmax(gaps))
        thresholds.append((window[widest] + window[widest + 1]) / 2)
    thresholds = np.array(thresholds)
    assert np.min(np.abs(levels[:, None] - thresholds[None, :])) > SAFE_V
    return thresholds


def ideal_values(thresholds, aperture):
    return {
        "termination_ohm": 50.0, "buffer_gain": 1.0, "buffer_offset_v": 0.0, "pole_s": 1e-15,
        "tap_difference_v": list(thresholds), "preamp_offset_v": [0.0] * 15, "preamp_gain": [1.0] * 15,
        "sampler_offset_v": [0.0] * 15, "aperture_s": list(aperture), "tau_s": 1e-12, "swing_v": 0.3,
        "latency_cycles": 3, "seed": 1, "memory_v": [0.0] * 15, "tau_latch_s": 1e-12,
    }


def quantizer_enob(thresholds, late_from=16):
    """Lowest, mean and highest ENOB of ideal comparators, those from late_from on sampling LATE_S late."""
    on_time = PIN_AMPLITUDE * np.sin(sample_angles())
    late = PIN_AMPLITUDE * np.sin(sample_angles(LATE_S))
    k = np.arange(1, 16)
    levels = np.where(k[None, None, :] >= late_from, late[:, :, None], on_time[:, :, None])

    # a thermometer code with bubbles decodes as the Gray tree puts it out
    codes = code_from_gray(*gray_from_thermometer((levels > thresholds[None, None, :]).astype(int)))

    # Parseval: the residual of a time-domain fit at the input bin holds the noise power
    angle = 2 * np.pi * FIN * np.arange(64)
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    bits = []
    for record in codes.astype(float):
        weights, *_ = np.linalg.lstsq(basis, record, rcond=None)
        signal = (weights[1] ** 2 + weights[2] ** 2) / 2
        sinad = 10 * np.log10(signal / np.mean((record - basis @ weights) ** 2))
        bits.append((sinad - 1.76) / 6.02)
    return min(bits), float(np.mean(bits)), max(bits)


@pytest.fixture(scope="module")
def thresholds_apart():
    levels = np.concatenate([PIN_AMPLITUDE * np.sin(sample_angles()).ravel(),
                             PIN_AMPLITUDE * np.sin(sample_angles(LATE_S)).ravel(),
                             conversion_pins(), conversion_pins(EARLY_S), conversion_pins(LATE_S)])
    return safe_thresholds(levels)


@pytest.fixture(scope="module")
def ideal_enob(thresholds_apart, tmp_path_factory):
    work = tmp_path_factory.mktemp("ideal")
    return simulate.enob(ideal_values(thresholds_apart, [0.0] * 15), RATE, work, jobs=2)


def test_ideal_model_enob_is_the_quantizer_enob(ideal_enob, thresholds_apart):
    print(f"ideal model over 16 phases: {ideal_enob}")
    lowest, mean, highest = quantizer_enob(thresholds_apart)
    assert ideal_enob.lowest == pytest.approx(lowest, abs=1e-6)
    assert ideal_enob.mean == pytest.approx(mean, abs=1e-6)
    assert ideal_enob.highest == pytest.approx(highest, abs=1e-6)
    assert ideal_enob.lowest < ideal_enob.highest
    assert 3.7 < ideal_enob.lowest < 3.95


def test_late_aperture_lowers_enob(ideal_enob, thresholds_apart, tmp_path):
    print(f"comparators 9 to 15 sampling {LATE_S * 1e12:.0f} ps late")
    aperture = [0.0] * 8 + [LATE_S] * 7
    late = simulate.enob(ideal_values(thresholds_apart, aperture), RATE, tmp_path, jobs=2)
    print(f"late aperture over 16 phases: {late}")
    lowest, mean, highest = quantizer_enob(thresholds_apart, late_from=9)
    assert late.lowest == pytest.approx(lowest, abs=1e-6)
    assert late.mean == pytest.approx(mean, abs=1e-6)
    assert late.lowest < ideal_enob.lowest - 0.1


def test_conversion_codes_of_an_ideal_model(thresholds_apart, tmp_path):
    print("the conversion bench's stimulus through an ideal model")
    codes = simulate.conversion_codes(ideal_values(thresholds_apart, [0.0] * 15), tmp_path)
    expected = np.count_nonzero(conversion_pins()[:, None] > thresholds_apart[None, :], axis=1)
    assert np.array_equal(codes, expected)


def test_conversion_codes_with_early_and_late_apertures(thresholds_apart, tmp_path):
    print(f"comparators 1 to 7 sampling {-EARLY_S * 1e12:.0f} ps early, 9 to 15 {LATE_S * 1e12:.0f} ps late")
    aperture = [EARLY_S] * 7 + [0.0] + [LATE_S] * 7
    codes = simulate.conversion_codes(ideal_values(thresholds_apart, aperture), tmp_path)
    levels = np.column_stack([conversion_pins(shift) for shift in aperture])
    expected = code_from_gray(*gray_from_thermometer((levels > thresholds_apart[None, :]).astype(int)))
    assert np.array_equal(codes, expected)
    assert not np.array_equal(codes, np.count_nonzero(conversion_pins()[:, None] > thresholds_apart[None, :], axis=1))


# Metastable decisions

def test_metastable_decisions_follow_the_seed(thresholds_apart, tmp_path):
    # A band of 0.3 V exp(-100 ps / 30 ps - 200 ps / 200 ps) = 3.9 mV in y
    print("a slow sampler and slow latches, which leave every decision within 3.9 mV of a threshold to a draw")
    values = dict(ideal_values(thresholds_apart, [0.0] * 15), tau_s=30e-12, tau_latch_s=200e-12)
    first = simulate.conversion_codes(values, tmp_path / "first")
    again = simulate.conversion_codes(values, tmp_path / "again")
    other = simulate.conversion_codes(dict(values, seed=2), tmp_path / "other")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_latches_resolve_what_the_sampler_leaves(thresholds_apart, tmp_path):
    # The same sampler with latches of 5 ps leaves a band of 0.3 V exp(-3.3 - 40) = 5e-20 V.
    print("a slow sampler followed by fast latches decides every sample as the ideal quantizer")
    values = dict(ideal_values(thresholds_apart, [0.0] * 15), tau_s=30e-12, tau_latch_s=5e-12)
    first = simulate.conversion_codes(values, tmp_path / "first")
    other = simulate.conversion_codes(dict(values, seed=2), tmp_path / "other")
    assert np.array_equal(first, other)
    assert np.array_equal(first, np.count_nonzero(conversion_pins()[:, None] > thresholds_apart[None, :], axis=1))


def test_thresholds_take_the_middle_of_a_bouncing_range(tmp_path):
    # A band of 0.3 V exp(-100 ps / 20 ps - 200 ps / 100 ps) = 0.27 mV in y leaves 0.27 mV on
    # either side of each threshold to draws.
    print("thresholds of comparators that stay metastable over 0.55 mV")
    values = dict(simulate.read_params(CASES / "model_composition.txt"), tau_s=20e-12)
    found = simulate.thresholds(values, tmp_path)
    errors = np.abs(found - static_thresholds(values))
    print("errors (mV):", " ".join(f"{value * 1e3:.3f}" for value in errors))
    assert np.max(errors) < 0.05e-3


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    print("writing and reading a parameter file")
    values = simulate.read_params(CASES / "model_composition.txt")
    simulate.write_params(tmp_path / "params.txt", values)
    assert simulate.read_params(tmp_path / "params.txt") == values


@pytest.mark.parametrize(
    "case, message",
    [
        ("model_missing_seed.txt", "does not give seed"),
        ("model_garbled_number.txt", "'30e-12x' is not a number"),
        ("model_short_vector.txt", "tap_difference_v takes 15 values, 14 given"),
    ],
)
def test_model_stops_on_bad_parameters(case, message, tmp_path):
    print(f"the model refuses {case}")
    program = simulate._compile(tmp_path)
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={CASES / case}", "+cycles=10",
                             "+period=2e-10", "+stimulus=ramp", "+from=0", "+to=0.1", "+duration=1e-9"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    with pytest.raises(ValueError, match=message.replace("(", r"\(")):
        simulate._run(program, CASES / case, 10, {"period": 2e-10, "stimulus": "ramp", "from": 0.0, "to": 0.1,
                                                  "duration": 1e-9})
    with pytest.raises(ValueError):
        simulate.thresholds(CASES / case, tmp_path)


@pytest.mark.parametrize("broken, message", [("seed", "miss seed"), ("pole_s", "non-finite")])
def test_write_params_refuses_incomplete_values(broken, message, tmp_path):
    print(f"refusing to write parameters with {broken} {message}")
    values = simulate.read_params(CASES / "model_composition.txt")
    if broken == "seed":
        del values["seed"]
    else:
        values["pole_s"] = math.nan
    with pytest.raises(ValueError, match=message):
        simulate.write_params(tmp_path / "params.txt", values)
