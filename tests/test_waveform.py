import numpy as np
import pytest

from satref.waveform import count_pulses, read_columns, read_table, settling_time, window_extremes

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


def test_extremes_of_the_last_window():
    time = np.linspace(0, 100e-6, 1001)
    values = 0.3 + 0.01 * np.sin(2 * np.pi * 2e5 * time) * (time > 92e-6)
    low, high = window_extremes(time, values, 10e-6)
    assert low == pytest.approx(0.29, abs=1e-4)
    assert high == pytest.approx(0.31, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_see_both_excursions(order):
    time = np.arange(10.0)
    values = np.full(10, 1.0)
    values[7], values[8] = 1 + order * 0.2, 1 - order * 0.1
    low, high = window_extremes(time, values, 4.0)
    assert (low, high) == ((0.8, 1.1) if order < 0 else (0.9, 1.2))


def test_extremes_ignore_the_start():
    time = np.arange(10.0)
    values = np.array([0, 5, 1, 1, 1, 1, 1, 1, 1, 1], dtype=float)
    assert window_extremes(time, values, 5.0) == (1.0, 1.0)


@pytest.mark.parametrize("time, values, window", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 3.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0),
    ([0.0, 1.0, 10.0], [1.0, 1.0, 1.0], 0.5),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.5),
    ([0.0, 1.0, 2.0], [1.0, np.inf, 1.0], 1.5),
])
def test_extremes_bad_input(time, values, window):
    with pytest.raises(ValueError):
        window_extremes(time, values, window)


def test_pulses_counted_with_hysteresis():
    time = np.arange(12.0)
    values = np.array([0, 1, 0.5, 1, 0, 1, 0, 0, 1, 1, 0.2, 1], dtype=float)
    # 0.5 lies between the thresholds, so the dip at index 2 does not re-arm
    assert count_pulses(time, values, 0.3, 0.7) == 4


def test_pulse_at_the_start_counts():
    time = np.arange(4.0)
    assert count_pulses(time, [1.0, 1.0, 1.0, 1.0], 0.3, 0.7) == 1
    assert count_pulses(time, [0.0, 0.0, 0.0, 0.0], 0.3, 0.7) == 0


def test_pulses_need_rising_thresholds():
    with pytest.raises(ValueError):
        count_pulses([0.0, 1.0], [0.0, 1.0], 0.7, 0.3)


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_table_is_read_by_column(tmp_path):
    path = write_table(tmp_path / "run.txt", ["time", "v(vref)"], [[0, 0.1], [1e-6, 0.2], [2e-6, 0.3]])
    record = read_table(path, ["time", "v(vref)"])
    assert list(record["v(vref)"]) == [0.1, 0.2, 0.3]
    assert record["time"][-1] == 2e-6


def test_table_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.txt", ["time"])


@pytest.mark.parametrize("header, rows", [
    (["time", "v(g)"], [[0, 1], [1, 2]]),
    (["time", "v(vref)"], [[0, 1]]),
    (["time", "v(vref)"], [[0, 1], [1, "nan"]]),
    (["time", "v(vref)"], [[0, 1], [1, "garbled"]]),
    (["time", "v(vref)"], [[0, 1], [1]]),
])
def test_table_bad_input(tmp_path, header, rows):
    path = write_table(tmp_path / "run.txt", header, rows)
    with pytest.raises(ValueError):
        read_table(path, ["time", "v(vref)"])


def test_complex_columns_keep_their_order(tmp_path):
    path = write_table(tmp_path / "ac.txt", ["frequency", "v(g)", "v(g)"], [[1, 0.5, -0.1], [10, 0.4, -0.2]])
    data = read_columns(path, ["frequency", "v(g)", "v(g)"])
    assert data.shape == (2, 3)
    assert list(data[:, 2]) == [-0.1, -0.2]
    with pytest.raises(ValueError):
        read_table(path, ["frequency", "v(g)", "v(g)"])
