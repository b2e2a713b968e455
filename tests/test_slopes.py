# Input delay against ramp slope

import numpy as np
import pytest

from malva_measure.slopes import fit_ramp_delays


def test_known_delays_and_lags_come_back():
    print("slopes: d0 of 5 and 9 ps and lags of 2 and 4 mV over three slopes")
    slopes = np.array([0.5e9, 2.5e9, 4e9])
    d0, h = np.array([5e-12, 9e-12]), np.array([2e-3, 4e-3])
    delays = d0[None, :] + h[None, :] / slopes[:, None]
    fit = fit_ramp_delays(slopes, delays)
    assert fit.intrinsic == pytest.approx(d0, abs=1e-16)
    assert fit.history == pytest.approx(h, rel=1e-9)


def test_slopes_in_both_orders():
    print("slopes: the same ramps given fastest first")
    slopes = np.array([0.5e9, 2.5e9, 4e9])
    delays = 6e-12 + 3e-3 / slopes[:, None] * np.array([[1.0, 0.5]])
    forward = fit_ramp_delays(slopes, delays)
    backward = fit_ramp_delays(slopes[::-1], delays[::-1])
    assert forward.intrinsic == pytest.approx(backward.intrinsic)
    assert forward.history == pytest.approx([3e-3, 1.5e-3], rel=1e-9)


def test_a_delay_without_lag_is_the_mean():
    print("slopes: equal delays at every slope give no lag")
    fit = fit_ramp_delays([1e9, 2e9, 3e9], np.full((3, 15), 7e-12))
    assert fit.intrinsic == pytest.approx(np.full(15, 7e-12))
    assert fit.history == pytest.approx(np.zeros(15), abs=1e-18)


@pytest.mark.parametrize("slopes, delays", [
    ([1e9, 2e9], [[1e-12], [2e-12]]),
    ([1e9, 2e9, 2e9], [[1e-12], [2e-12], [3e-12]]),
    ([1e9, -2e9, 3e9], [[1e-12], [2e-12], [3e-12]]),
    ([1e9, 2e9, 3e9], [[1e-12], [np.nan], [3e-12]]),
    ([1e9, 2e9, 3e9], [[1e-12], [2e-12]]),
])
def test_bad_inputs_are_refused(slopes, delays):
    print("slopes: too few, repeated, negative, non-finite or misshapen inputs")
    with pytest.raises(ValueError):
        fit_ramp_delays(slopes, delays)
