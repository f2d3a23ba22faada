import numpy as np
import pytest

from satref.waveform import settling_time, window_average

TAU = 1e-6
T_STEP = 1e-6
TIME = np.linspace(0, 30e-6, 30001)


def first_order(start, end):
    rise = np.where(TIME < T_STEP, 0.0, 1 - np.exp(-(TIME - T_STEP) / TAU))
    return start + (end - start) * rise


@pytest.mark.parametrize("final", [0.3, None])
def test_rising_step(final):
    values = first_order(0.0, 0.3)
    result = settling_time(TIME, values, 0.01, final=final, start=T_STEP)
    assert result == pytest.approx(TAU * np.log(100), rel=1e-4)


def test_falling_step():
    # The deviation starts at 0.9 V and the band is 3 mV wide on each side
    values = first_order(1.2, 0.3)
    assert settling_time(TIME, values, 0.01, final=0.3, start=T_STEP) == pytest.approx(TAU * np.log(300), rel=1e-4)


@pytest.mark.parametrize("levels, expected", [
    ([1.05, 0.97], 5 + 0.02 / 0.03),
    ([0.97, 1.05], 5 + 0.04 / 0.05),
])
def test_last_excursion_counts(levels, expected):
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8], dtype=float)
    values = np.array([0, 1, levels[0], 1, 1, levels[1], 1, 1, 1])
    assert settling_time(time, values, 0.01, start=1.0) == pytest.approx(expected - 1.0, rel=1e-12)


def test_glitch_before_start_is_ignored():
    time = np.arange(10.0)
    values = np.array([5, 1, 1, 1, 1, 1, 1, 1, 1, 1], dtype=float)
    assert settling_time(time, values, 0.01, start=1.0) == 0.0


def test_unsettled_record_raises():
    values = first_order(0.0, 0.3)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(TIME, values, 1e-15, final=0.3, start=T_STEP)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(TIME, values, 0.01, final=0.31, start=T_STEP)


@pytest.mark.parametrize("time, values, tol, start", [
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.01, 0.0),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.01, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.01, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.01, 5.0),
    ([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.01, 0.0),
])
def test_settling_bad_input(time, values, tol, start):
    with pytest.raises(ValueError):
        settling_time(time, values, tol, start=start)


def test_average_of_ramp_with_window_off_grid():
    time = np.linspace(0, 100e-6, 1001)
    current = 5e-6 + 0.01 * time
    window = 23.45e-6
    expected = 5e-6 + 0.01 * (100e-6 - window / 2)
    assert window_average(time, current, window) == pytest.approx(expected, rel=1e-12)


def test_average_of_ripple_over_whole_periods():
    time = np.linspace(0, 100e-6, 20001)
    current = 4e-6 + 1e-6 * np.sin(2 * np.pi * 1e6 * time)
    assert window_average(time, current, 20e-6) == pytest.approx(4e-6, rel=1e-6)
    assert window_average(time, current, 20.25e-6) != pytest.approx(4e-6, rel=1e-3)


@pytest.mark.parametrize("time, values, window", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 3.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.5),
    ([0.0, 1.0, 2.0], [1.0, np.inf, 1.0], 0.5),
])
def test_average_bad_input(time, values, window):
    with pytest.raises(ValueError):
        window_average(time, values, window)
