import os
import subprocess
import sys

import numpy as np
import pytest

from benches import psrr_post

# 300 us of 10 kHz ripple, unevenly sampled like a transient
PSRR_TIME = np.unique(np.concatenate([np.linspace(0, 300e-6, 3001),
                                      np.random.default_rng(3).uniform(0, 300e-6, 500)]))
OMEGA = 2 * np.pi * 1e4
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def psrr_record(output_amplitude, phase=0.4, growth=0.0, loop_mv=0.5, gate_drop=0.55, supply_ua=6.2):
    """A ripple record with a steady live state of the given loop error, gate drop and supply current."""
    time = PSRR_TIME
    supply = 1.1 + 5e-3 * np.sin(OMEGA * time)
    settling = 2e-4 * np.exp(-time / 10e-6)
    envelope = 1 + growth * time / 300e-6
    output = 0.3 + settling + output_amplitude * envelope * np.sin(OMEGA * time + phase)
    x = 0.3 + settling
    return {"time": time, "v(vdd)": supply, "v(vref)": output, "v(xdut.z)": x + loop_mv * 1e-3, "v(xdut.x)": x,
            "v(xdut.g)": supply - gate_drop, "i(vsup)": np.full_like(time, -supply_ua * 1e-6)}


def at_times(record, name, changes):
    """The record with one column changed at the samples nearest the given times."""
    values = record[name].copy()
    for time, value in changes.items():
        values[np.argmin(np.abs(record["time"] - time))] = value
    return {**record, name: values}


@pytest.mark.parametrize("output_amplitude, expected", [(5e-5, 40.0), (5e-4, 20.0), (1.5e-4, 30.458)])
def test_rejection_of_a_known_ripple(output_amplitude, expected):
    assert psrr_post.rejection_db(psrr_record(output_amplitude)) == pytest.approx(expected, abs=2e-3)


def test_rejection_refuses_an_unsettled_record():
    with pytest.raises(psrr_post.RejectionError, match="not settled"):
        psrr_post.rejection_db(psrr_record(5e-5, growth=0.1))


def test_rejection_needs_supply_ripple():
    record = psrr_record(5e-5)
    record["v(vdd)"] = np.full_like(PSRR_TIME, 1.1)
    with pytest.raises(psrr_post.RejectionError):
        psrr_post.rejection_db(record)


def test_rejection_needs_the_whole_record():
    record = {name: values[PSRR_TIME < 250e-6] for name, values in psrr_record(5e-5).items()}
    with pytest.raises(ValueError, match="outside the record"):
        psrr_post.rejection_db(record)


def test_live_state_of_a_known_record():
    figures = psrr_post.live_state(psrr_record(5e-5, loop_mv=0.8, gate_drop=0.45, supply_ua=6.2))
    assert figures["loop_error_mv"] == pytest.approx(0.8, rel=1e-9)
    assert figures["gate_drop_v"] == pytest.approx(0.45, rel=1e-9)
    assert figures["supply_low_ua"] == pytest.approx(6.2, rel=1e-9)
    assert figures["supply_high_ua"] == pytest.approx(6.2, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.2, -1.7), (-1.7, 1.2)])
def test_worst_loop_error_in_either_order(first, second):
    record = psrr_record(5e-5, loop_mv=0.0)
    x = record["v(xdut.x)"]
    index = [np.argmin(np.abs(PSRR_TIME - time)) for time in (80e-6, 220e-6)]
    z = x.copy()
    z[index[0]] += first * 1e-3
    z[index[1]] += second * 1e-3
    record["v(xdut.z)"] = z
    assert psrr_post.live_state(record)["loop_error_mv"] == pytest.approx(1.7, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.42, 0.47), (0.47, 0.42)])
def test_smallest_gate_drop_in_either_order(first, second):
    record = psrr_record(5e-5, gate_drop=0.55)
    gate = record["v(vdd)"] - 0.55
    index = [np.argmin(np.abs(PSRR_TIME - time)) for time in (80e-6, 220e-6)]
    gate[index[0]] = record["v(vdd)"][index[0]] - first
    gate[index[1]] = record["v(vdd)"][index[1]] - second
    record["v(xdut.g)"] = gate
    assert psrr_post.live_state(record)["gate_drop_v"] == pytest.approx(0.42, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_extremes_in_either_order(order):
    record = psrr_record(5e-5, supply_ua=6.2)
    currents = [4.4, 5.0, 9.1, 7.0][::order]
    changes = {time: -current * 1e-6 for time, current in zip((40e-6, 110e-6, 180e-6, 250e-6), currents)}
    figures = psrr_post.live_state(at_times(record, "i(vsup)", changes))
    assert figures["supply_low_ua"] == pytest.approx(4.4, rel=1e-9)
    assert figures["supply_high_ua"] == pytest.approx(9.1, rel=1e-9)


def write_psrr_run(folder, output_amplitude, curve_offset_db=0.0, **state):
    record = psrr_record(output_amplitude, **state)
    rows = np.column_stack([record[name] for name in psrr_post.RECORD])
    np.savetxt(folder / "psrr_ripple.txt", rows, header=" ".join(psrr_post.RECORD), comments="")
    frequency = np.logspace(2, 6, 81)
    expected = -20 * np.log10(output_amplitude / 5e-3)
    rejection = expected + curve_offset_db + 10 * np.log10(frequency / 1e4)
    np.savetxt(folder / "psrr_curve.txt", np.column_stack([frequency, rejection]))


def test_figures_from_the_record_and_the_curve(tmp_path):
    write_psrr_run(tmp_path, 5e-5, curve_offset_db=0.2, loop_mv=0.05, gate_drop=0.6, supply_ua=5.5)
    figures = psrr_post.figures(tmp_path)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=2e-3)
    assert figures["psrr_ac_db"] == pytest.approx(40.2, abs=1e-6)
    assert figures["psrr_1k_db"] == pytest.approx(30.2, abs=1e-6)
    assert figures["psrr_100k_db"] == pytest.approx(50.2, abs=1e-6)
    assert figures["psrr_ac_gap_db"] == pytest.approx(0.2, abs=2e-3)
    assert figures["loop_error_mv"] == pytest.approx(0.05, rel=1e-6)
    assert figures["gate_drop_v"] == pytest.approx(0.6, rel=1e-6)
    assert figures["supply_low_ua"] == pytest.approx(5.5, rel=1e-6)
    assert figures["supply_high_ua"] == pytest.approx(5.5, rel=1e-6)


@pytest.mark.parametrize("offset", [-0.3, 0.3, 20.0])
def test_curve_gap_is_a_figure(tmp_path, offset):
    write_psrr_run(tmp_path, 5e-5, curve_offset_db=offset)
    assert psrr_post.figures(tmp_path)["psrr_ac_gap_db"] == pytest.approx(abs(offset), abs=2e-3)


def test_dead_record_gives_figures(tmp_path):
    write_psrr_run(tmp_path, 5e-4, curve_offset_db=12.0, loop_mv=-15.0, gate_drop=0.05, supply_ua=1.2)
    figures = psrr_post.figures(tmp_path)
    assert figures["psrr_db"] == pytest.approx(20.0, abs=2e-3)
    assert figures["psrr_ac_gap_db"] == pytest.approx(12.0, abs=2e-3)
    assert figures["loop_error_mv"] == pytest.approx(15.0, rel=1e-6)
    assert figures["gate_drop_v"] == pytest.approx(0.05, rel=1e-6)
    assert figures["supply_low_ua"] == pytest.approx(1.2, rel=1e-6)
    assert figures["supply_high_ua"] == pytest.approx(1.2, rel=1e-6)


def test_figures_need_both_files(tmp_path):
    write_psrr_run(tmp_path, 5e-5)
    (tmp_path / "psrr_curve.txt").unlink()
    with pytest.raises(FileNotFoundError):
        psrr_post.figures(tmp_path)
    with pytest.raises(FileNotFoundError):
        psrr_post.figures(tmp_path / "none")


def test_record_without_the_live_state_fails(tmp_path):
    write_psrr_run(tmp_path, 5e-5)
    lines = (tmp_path / "psrr_ripple.txt").read_text().splitlines()
    short = [" ".join(line.split()[:3]) for line in lines]
    (tmp_path / "psrr_ripple.txt").write_text("\n".join(short) + "\n")
    with pytest.raises(ValueError, match="columns"):
        psrr_post.figures(tmp_path)


@pytest.mark.parametrize("row", ["0 1.1 0.3 0.3 0.3", "0 1.1 0.3 0.3 0.3 0.55 nan", "0 1.1 0.3 0.3 0.3 0.55 -6e-6 1"])
def test_garbled_record(tmp_path, row):
    write_psrr_run(tmp_path, 5e-5)
    path = tmp_path / "psrr_ripple.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [row] + lines[100:]) + "\n")
    with pytest.raises(ValueError):
        psrr_post.figures(tmp_path)


def test_garbled_curve(tmp_path):
    write_psrr_run(tmp_path, 5e-5)
    (tmp_path / "psrr_curve.txt").write_text("1e2 30\n1e3\n")
    with pytest.raises(ValueError):
        psrr_post.figures(tmp_path)


def test_script_fails_without_a_record(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "benches.psrr_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "psrr_db =" not in result.stdout


def test_script_prints_every_figure(tmp_path):
    write_psrr_run(tmp_path, 5e-5, curve_offset_db=0.2)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "benches.psrr_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    assert set(printed) == {"psrr_db", "psrr_ac_db", "psrr_1k_db", "psrr_100k_db", "psrr_ac_gap_db",
                            "loop_error_mv", "gate_drop_v", "supply_low_ua", "supply_high_ua"}
    assert float(printed["loop_error_mv"]) == pytest.approx(0.5, rel=1e-4)
