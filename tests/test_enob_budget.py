# ENOB budget variants of the model

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import enob_budget  # noqa: E402
from model import simulate  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_composition.txt"


def test_each_variant_takes_out_its_own_term():
    print("enob budget: each variant changes its own parameters and no others")
    values = simulate.read_params(CASE)
    values["memory_v"] = [1e-3] * 15
    held = dict(values, sampler_offset_v=[5e-4] * 15)
    found = enob_budget.variants(values, held)
    assert found["every term"] == values
    assert found["no decision memory"]["memory_v"] == [0.0] * 15
    assert found["no decision memory"]["aperture_s"] == values["aperture_s"]
    track = found["track-mode sampler offsets, no memory"]
    assert track["sampler_offset_v"] == [5e-4] * 15 and track["memory_v"] == [0.0] * 15
    equal = found["equal apertures"]["aperture_s"]
    assert equal == pytest.approx([np.mean(values["aperture_s"])] * 15)
    flat = found["flat input path"]
    assert flat["pole_s"] < 1e-14
    assert flat["aperture_s"] == pytest.approx([a - 30e-12 for a in values["aperture_s"]])
    static = found["no static offsets (buffer, taps, preamplifiers, samplers)"]
    assert static["preamp_offset_v"] == [0.0] * 15 and static["buffer_offset_v"] == 0.0
    assert np.allclose(np.diff(static["tap_difference_v"], 2), 0.0, atol=1e-12)
    assert found["no metastability"]["tau_s"] < 1e-14


def test_a_run_without_its_held_parameters_is_refused(tmp_path):
    print("enob budget: a run folder without held.params")
    (tmp_path / "model.params").write_text(CASE.read_text())
    with pytest.raises(ValueError):
        enob_budget.budget(tmp_path, 5e9, 1)
