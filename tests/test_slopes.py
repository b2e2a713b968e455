# Input slope at each threshold

import numpy as np
import pytest

from malva_measure.slopes import delays_at, sine_slopes


def test_sine_slope_known_values():
    print("slopes: a 0.2 V sine at 1 GHz at zero, half and beyond its amplitude")
    slopes = sine_slopes([0.0, 0.1, -0.1, 0.2, 0.25], 0.2, 1e9)
    peak = 2 * np.pi * 1e9 * 0.2
    assert slopes[0] == pytest.approx(peak)
    assert slopes[1] == pytest.approx(peak * np.sqrt(0.75))
    assert slopes[2] == pytest.approx(slopes[1])
    assert slopes[3] == 0.0 and slopes[4] == 0.0


def test_sine_slope_scales_with_frequency():
    print("slopes: twice the frequency gives twice the slope")
    assert sine_slopes([0.05], 0.2, 2e9)[0] == pytest.approx(2 * sine_slopes([0.05], 0.2, 1e9)[0])


def test_delays_interpolate_and_hold():
    print("slopes: delays between, below and above the measured slopes")
    slopes = [1e9, 3e9]
    delays = [[10e-12, 20e-12, 30e-12], [14e-12, 20e-12, 26e-12]]
    found = delays_at(slopes, delays, [2e9, 0.5e9, 5e9])
    assert found == pytest.approx([12e-12, 20e-12, 26e-12])


def test_delays_in_both_orders_of_comparators():
    print("slopes: unequal delays, comparators given in both orders")
    slopes = [1e9, 2e9]
    delays = np.array([[5e-12, 9e-12], [7e-12, 5e-12]])
    forward = delays_at(slopes, delays, [1.5e9, 1.5e9])
    backward = delays_at(slopes, delays[:, ::-1], [1.5e9, 1.5e9])
    assert forward == pytest.approx([6e-12, 7e-12])
    assert backward == pytest.approx(forward[::-1])


@pytest.mark.parametrize("slopes, delays", [
    ([1e9], [[1e-12, 2e-12]]),
    ([2e9, 1e9], [[1e-12, 2e-12], [1e-12, 2e-12]]),
    ([1e9, 2e9], [[1e-12, 2e-12]]),
    ([1e9, 2e9], [[1e-12, np.nan], [1e-12, 2e-12]]),
])
def test_bad_inputs_are_refused(slopes, delays):
    print("slopes: too few, falling, misshapen or non-finite inputs")
    with pytest.raises(ValueError):
        delays_at(slopes, delays, [1e9, 1e9])


def test_bad_sine_is_refused():
    print("slopes: a sine of no amplitude or a threshold that is not a number")
    with pytest.raises(ValueError):
        sine_slopes([0.0], 0.0, 1e9)
    with pytest.raises(ValueError):
        sine_slopes([np.nan], 0.2, 1e9)
