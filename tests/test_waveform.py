import numpy as np
import pytest

from satref.waveform import (count_pulses, read_columns, read_table, settling_time, tone, window_extremes,
                             window_mean)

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


def uneven_time(stop, count, seed=1):
    extra = np.random.default_rng(seed).uniform(0, stop, count // 3)
    return np.unique(np.concatenate([np.linspace(0, stop, count), extra]))


def test_mean_of_a_ramp_with_interpolated_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert window_mean(time, time * 2, 0.5, 2.5) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("jump_at, expected", [(1.0, 6.5), (2.0, 9.5 / 3)])
def test_mean_weights_samples_by_time(jump_at, expected):
    time = np.array([0.0, jump_at, jump_at + 0.1, 3.0])
    values = np.array([0.0, 0.0, 10.0, 10.0])
    assert window_mean(time, values, 0.0, 3.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 4.0), (2.0, 1.0)])
def test_mean_window_outside_the_record(start, stop):
    with pytest.raises(ValueError):
        window_mean([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], start, stop)


@pytest.mark.parametrize("amplitude, phase", [(5e-3, 0.3), (2e-5, -2.0)])
def test_tone_amplitude_and_phase(amplitude, phase):
    time = uneven_time(3e-4, 30001)
    omega = 2 * np.pi * 1e4
    values = 1.1 + amplitude * np.cos(omega * time + phase) + 1e-3 * np.cos(2 * omega * time)
    result = tone(time, values, 1e4, 1e-4, 2)
    assert abs(result) == pytest.approx(amplitude, rel=1e-5)
    assert np.angle(result) == pytest.approx(phase, abs=1e-5)


def test_tone_of_a_sine_lags_by_a_quarter():
    time = np.linspace(0, 1e-3, 100001)
    result = tone(time, np.sin(2 * np.pi * 1e4 * time), 1e4, 0.0, 10)
    assert np.angle(result) == pytest.approx(-np.pi / 2, abs=1e-6)


def test_tone_ignores_a_repeated_time_point():
    time = np.linspace(0, 2e-4, 2001)
    values = np.cos(2 * np.pi * 1e4 * time)
    time, values = np.insert(time, 1000, time[1000]), np.insert(values, 1000, values[1000] + 0.5)
    assert abs(tone(time, values, 1e4, 0.0, 2)) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("frequency, start, periods", [
    (0.0, 0.0, 1),
    (1e4, 0.0, 0),
    (1e4, 0.0, 1.5),
    (1e4, 2e-4, 2),
    (3e5, 0.0, 1),
])
def test_tone_bad_input(frequency, start, periods):
    time = np.linspace(0, 3e-4, 301)
    with pytest.raises(ValueError):
        tone(time, np.cos(2 * np.pi * 1e4 * time), frequency, start, periods)
