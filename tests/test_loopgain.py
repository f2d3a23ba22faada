import numpy as np
import pytest

from benches import headroom_post, loops_post
from satref.loopgain import combine, current_gain, loop_gain, margins, read_injection, read_loop_gain, voltage_gain

FREQ = np.logspace(0, 9, 451)
S = 2j * np.pi * FREQ


def one_pole(a0=1e3, pole=1e3):
    return a0 / (1 + S / (2 * np.pi * pole))


def test_one_pole_margins():
    result = margins(FREQ, one_pole())
    crossover = 1e3 * np.sqrt(1e6 - 1)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(180 - np.degrees(np.arctan(crossover / 1e3)), abs=0.05)
    assert result.dc_gain_db == pytest.approx(60.0, abs=1e-3)


def test_two_pole_margins():
    a0, pole_1, pole_2 = 1e3, 1e3, 1e6
    gain = a0 / ((1 + S / (2 * np.pi * pole_1)) * (1 + S / (2 * np.pi * pole_2)))

    # |T| = 1 is a quadratic in f^2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - a0 ** 2
    u = (-b + np.sqrt(b * b - 4 * c / (pole_1 * pole_2) ** 2)) / (2 / (pole_1 * pole_2) ** 2)
    crossover = np.sqrt(u)
    phase_margin = 180 - np.degrees(np.arctan(crossover / pole_1) + np.arctan(crossover / pole_2))

    result = margins(FREQ, gain)
    assert crossover == pytest.approx(786e3, rel=1e-3)
    assert result.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert result.phase_margin_deg == pytest.approx(phase_margin, abs=0.1)
    assert 51 < result.phase_margin_deg < 53


@pytest.mark.parametrize("phase_points, worst_hz, worst_pm", [
    ([-10, -100, -100, -150, -150], 1e5, 30.0),
    ([-10, -150, -150, -100, -100], 1e3, 30.0),
])
def test_several_crossings_report_the_worst(phase_points, worst_hz, worst_pm):
    log_freq = np.log10(FREQ)
    gain_db = np.interp(log_freq, [0, 2.5, 3.5, 4.5, 5.5, 9], [60, 10, -10, 10, -10, -80])
    phase = np.interp(log_freq, [0, 2, 3.5, 4.5, 9], phase_points)
    gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))

    result = margins(FREQ, gain)
    assert [round(np.log10(f), 3) for f, _ in result.crossings] == [3.0, 4.0, 5.0]
    assert result.crossings[1][1] == pytest.approx(55.0, abs=0.01)
    assert result.crossover_hz == pytest.approx(worst_hz, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(worst_pm, abs=0.01)


def test_wrong_sign_raises():
    with pytest.raises(ValueError, match="not positive at low frequency"):
        margins(FREQ, -one_pole())


@pytest.mark.parametrize("gain", [one_pole(a0=0.5), one_pole(a0=1e12, pole=1e-3)])
def test_no_crossing_raises(gain):
    with pytest.raises(ValueError, match="never crosses unity"):
        margins(FREQ, gain)


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    (FREQ[:-1], one_pole()),
    (FREQ[::-1], one_pole()),
    (FREQ, np.where(FREQ > 1e5, np.nan, one_pole())),
])
def test_bad_arrays_raise(freq, gain):
    with pytest.raises(ValueError):
        margins(freq, gain)


def injection_runs(admittance):
    """Solve a two-port for both injections at every frequency.

    admittance[k] is the 2x2 matrix relating the currents into the return
    port r and the forward port f to their voltages (r first). Returns the
    forward and return voltages with a 1 V series source (positive on f),
    and the forward and return loop currents with a 1 A injection.
    """
    v_forward, v_return, i_forward, i_return = [], [], [], []
    for y in admittance:
        # Voltage injection: unknowns v_r, v_f, i (series current from r to f)
        matrix = np.array([[y[0, 0], y[0, 1], 1], [y[1, 0], y[1, 1], -1], [-1, 1, 0]], dtype=complex)
        v_r, v_f, _ = np.linalg.solve(matrix, [0, 0, 1])
        v_forward.append(v_f)
        v_return.append(v_r)

        # Current injection into the joined node: i_r leaves r toward the node
        # (minus the port current), i_f enters f
        v = 1 / (y.sum())
        i_forward.append((y[1, 0] + y[1, 1]) * v)
        i_return.append(-(y[0, 0] + y[0, 1]) * v)
    return [np.array(x) for x in (v_forward, v_return, i_forward, i_return)]


def amplifier_two_port(reverse):
    # Forward transconductance g with a pole, input and output RC loads, and
    # an optional reverse transconductance from r back into f
    g = 1e-3 / (1 + S / (2 * np.pi * 1e4))
    y_in = 1 / 200e3 + S * 2e-12
    y_out = 1 / 50e3 + S * 5e-12
    g_reverse = reverse * 2e-6 * (1 + S / (2 * np.pi * 1e6))
    admittance = np.empty((FREQ.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = y_out
    admittance[:, 0, 1] = g
    admittance[:, 1, 0] = -g_reverse
    admittance[:, 1, 1] = y_in
    return admittance, g, g_reverse, y_in, y_out


def test_middlebrook_unilateral():
    admittance, g, _, y_in, y_out = amplifier_two_port(reverse=0)
    runs = injection_runs(admittance)
    expected = g / (y_in + y_out)

    t_v = voltage_gain(runs[0], runs[1])
    t_i = current_gain(runs[2], runs[3])
    assert np.max(np.abs(t_v / expected - 1)) > 0.2
    assert np.max(np.abs(t_i / expected - 1)) > 0.2
    assert np.allclose(loop_gain(*runs), expected, rtol=1e-9)
    assert np.allclose(t_v, (g + y_in) / y_out, rtol=1e-9)
    assert np.allclose(t_i, (g + y_out) / y_in, rtol=1e-9)


def test_middlebrook_bilateral():
    admittance, g, g_reverse, y_in, y_out = amplifier_two_port(reverse=1)
    gain = loop_gain(*injection_runs(admittance))

    # With the ports joined, the loop's own determinant is y_in + y_out + g - g_reverse,
    # and 1 + T must carry it as its numerator
    expected = (g + g_reverse) / (y_in + y_out - 2 * g_reverse)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert np.allclose((1 + gain) * (y_in + y_out - 2 * g_reverse), y_in + y_out + g - g_reverse, rtol=1e-9)
    assert np.max(np.abs(gain / (g / (y_in + y_out)) - 1)) > 1e-3


def test_passive_network_has_no_loop_gain():
    y_series = 1 / 10e3 + S * 1e-12
    admittance = np.empty((FREQ.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = 1 / 30e3 + y_series
    admittance[:, 0, 1] = -y_series
    admittance[:, 1, 0] = -y_series
    admittance[:, 1, 1] = 1 / 20e3 + S * 3e-12 + y_series
    runs = injection_runs(admittance)

    t_v = voltage_gain(runs[0], runs[1])
    assert np.min(np.abs(t_v)) > 0.1
    assert np.allclose(t_v * current_gain(runs[2], runs[3]), 1, rtol=1e-9)
    assert np.max(np.abs(loop_gain(*runs))) < 1e-9


def test_injection_input_errors():
    with pytest.raises(ValueError):
        voltage_gain([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        current_gain([], [])
    with pytest.raises(ValueError):
        voltage_gain([0.0], [1.0])
    with pytest.raises(ValueError):
        combine([np.nan], [1.0])
    with pytest.raises(ValueError):
        combine([-1.0], [-1.0])


def test_zero_voltage_ratio_is_allowed():
    assert combine([0.0], [3.0]) == pytest.approx(-1 / 5)


def write_injection(path, freq, names, values):
    """An ac wrdata file with a single scale and vector names, as the decks write it."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    columns = [freq] + [part for value in values for part in (value.real, value.imag)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="")


def write_runs(folder, name, voltages, currents, freq, runs):
    write_injection(folder / f"{name}_voltage.txt", freq, voltages, runs[:2])
    write_injection(folder / f"{name}_current.txt", freq, currents, runs[2:])


def test_loop_gain_from_written_runs(tmp_path):
    admittance, g, g_reverse, y_in, y_out = amplifier_two_port(reverse=1)
    write_runs(tmp_path, "loop", ["v(f)", "v(r)"], ["i(vf)", "i(vr)"], FREQ, injection_runs(admittance))
    freq, gain = read_loop_gain(tmp_path / "loop_voltage.txt", ["v(f)", "v(r)"],
                                tmp_path / "loop_current.txt", ["i(vf)", "i(vr)"])
    assert np.allclose(freq, FREQ, rtol=1e-9)
    assert np.allclose(gain, (g + g_reverse) / (y_in + y_out - 2 * g_reverse), rtol=1e-8)


def test_headroom_gain_at_one_frequency(tmp_path):
    admittance, g, g_reverse, y_in, y_out = amplifier_two_port(reverse=1)
    probe = int(np.argmin(np.abs(FREQ - 1e4)))
    runs = injection_runs(admittance[probe:probe + 1])
    write_runs(tmp_path, "error_amp", headroom_post.VOLTAGES, headroom_post.CURRENTS, FREQ[probe:probe + 1], runs)
    expected = (g + g_reverse) / (y_in + y_out - 2 * g_reverse)
    assert headroom_post.loop_gain_db(tmp_path) == pytest.approx(20 * np.log10(abs(expected[probe])), abs=1e-6)


def test_headroom_needs_10k_alone(tmp_path):
    admittance = amplifier_two_port(reverse=0)[0]
    write_runs(tmp_path, "error_amp", headroom_post.VOLTAGES, headroom_post.CURRENTS, FREQ, injection_runs(admittance))
    with pytest.raises(ValueError, match="10000 Hz alone"):
        headroom_post.loop_gain_db(tmp_path)


def test_loops_figures_from_written_runs(tmp_path):
    freq = np.logspace(0, 9, loops_post.POINTS)
    s = 2j * np.pi * freq
    gain = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e7)))
    # T_v = T_i = 2 T + 1 combine to T
    runs = [np.ones_like(s), -(2 * gain + 1), np.ones_like(s), -(2 * gain + 1)]
    name, voltages, currents = loops_post.LOOPS[0]
    write_runs(tmp_path, name, voltages, currents, freq, runs)
    figures = loops_post.loop_figures(tmp_path, name, voltages, currents)
    assert figures["gain_error_amp_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["gain_error_amp_10k_db"] == pytest.approx(20 * np.log10(abs(1e3 / (1 + 10j))), abs=0.02)


def test_read_injection_errors(tmp_path):
    path = tmp_path / "run.txt"
    with pytest.raises(FileNotFoundError):
        read_injection(path, ["v(f)"])

    write_injection(path, FREQ[:3], ["v(f)"], [np.ones(3, dtype=complex)])
    with pytest.raises(ValueError, match="columns"):
        read_injection(path, ["v(g)"])

    path.write_text("frequency v(f) v(f)\n")
    with pytest.raises(ValueError, match="no frequency"):
        read_injection(path, ["v(f)"])

    path.write_text("frequency v(f) v(f)\n1e4 1 0\n1e5 1\n")
    with pytest.raises(ValueError):
        read_injection(path, ["v(f)"])

    path.write_text("frequency v(f) v(f)\n1e4 nan 0\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_injection(path, ["v(f)"])

    path.write_text("")
    with pytest.raises(ValueError, match="columns"):
        read_injection(path, ["v(f)"])


def test_runs_on_different_grids(tmp_path):
    runs = injection_runs(amplifier_two_port(reverse=0)[0])
    write_injection(tmp_path / "v.txt", FREQ, ["v(f)", "v(r)"], runs[:2])
    write_injection(tmp_path / "i.txt", FREQ * 1.01, ["i(vf)", "i(vr)"], runs[2:])
    with pytest.raises(ValueError, match="different frequencies"):
        read_loop_gain(tmp_path / "v.txt", ["v(f)", "v(r)"], tmp_path / "i.txt", ["i(vf)", "i(vr)"])
