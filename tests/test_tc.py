import math

import numpy as np
import pytest

from satref.tc import box_tc_ppm

TEMPS = np.array([-20.0, 0.0, 27.0, 50.0, 85.0])


@pytest.mark.parametrize("slope", [50e-6, -50e-6])
def test_linear_with_reference(slope):
    values = 0.3 * (1 + slope * (TEMPS - 27))
    assert box_tc_ppm(TEMPS, values, reference=27) == pytest.approx(50.0, rel=1e-9)


def test_linear_against_mean():
    values = 0.3 * (1 + 50e-6 * (TEMPS - 27))
    # Mean temperature is 28.4 C, so the mean value sits 1.4 C above 27 C
    expected = 50.0 / (1 + 50e-6 * 1.4)
    assert box_tc_ppm(TEMPS, values) == pytest.approx(expected, rel=1e-9)


def test_reference_between_samples():
    values = 0.3 * (1 + 100e-6 * (TEMPS - 27))
    v_ref = 0.3 * (1 + 100e-6 * 3)
    expected = 0.3 * 100e-6 * 105 / (v_ref * 105) * 1e6
    assert box_tc_ppm(TEMPS, values, reference=30) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
@pytest.mark.parametrize("peak_first", [True, False])
def test_extremes_in_either_place(order, peak_first):
    values = np.array([0.3010, 0.3004, 0.3000, 0.2998, 0.2995])
    if not peak_first:
        values = values[::-1]
    expected = (0.3010 - 0.2995) / (0.3000 * 105) * 1e6
    assert box_tc_ppm(TEMPS[order], values[order], reference=27) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps, values", [
    ([27.0], [0.3]),
    ([0.0, 27.0], [0.3]),
    ([0.0, 27.0, 85.0], [0.3, math.nan, 0.3]),
    ([0.0, 27.0, 27.0], [0.3, 0.31, 0.32]),
    ([27.0, 27.0], [0.3, 0.3]),
    ([0.0, 85.0], [0.0, 0.0]),
])
def test_bad_input(temps, values):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, values)


def test_reference_outside_sweep():
    with pytest.raises(ValueError, match="outside the sweep"):
        box_tc_ppm(TEMPS, 0.3 + 1e-5 * TEMPS, reference=100)
