import numpy as np
import pytest

from benches import rf_ripple_post
from satref import bench

# 3.01 us of 2.4 GHz ripple, three windows of 1 us after the start
RF_TIME = np.arange(0, 3.01e-6 + 1e-12, 40e-12)
RF_OMEGA = 2 * np.pi * 2.4e9


def rf_record(shift, tau=50e-9, loop_error=1e-4, broken_window=None):
    time = RF_TIME
    started = time >= rf_ripple_post.RIPPLE_START
    ripple = np.where(started, np.sin(RF_OMEGA * (time - rf_ripple_post.RIPPLE_START)), 0.0)
    response = np.where(started, 1 - np.exp(-(time - rf_ripple_post.RIPPLE_START) / tau), 0.0)
    vin = 1.2 + 0.02 * ripple
    z = np.full_like(time, 0.3 + loop_error)
    if broken_window is not None:
        start = rf_ripple_post.RIPPLE_START + broken_window * rf_ripple_post.WINDOW
        z[(time > start) & (time < start + rf_ripple_post.WINDOW)] += 0.02
    return {"time": time, "v(vin)": vin, "v(vdd)": 1.2 + 0.019 * ripple,
            "v(vref)": 0.3 + shift * response + 1e-4 * ripple, "v(xdut.x)": np.full_like(time, 0.3),
            "v(xdut.z)": z, "v(xdut.g)": vin - 0.6 + 0.01 * ripple, "i(vsup)": -9e-6 + 1e-3 * np.cos(RF_OMEGA * time)}


@pytest.mark.parametrize("shift", [-1.7e-3, 0.25e-3])
def test_shift_of_a_settled_record(shift):
    assert rf_ripple_post.shift_mv(rf_record(shift)) == pytest.approx(shift * 1e3, abs=2e-4)


def test_shift_refuses_an_unsettled_record():
    with pytest.raises(rf_ripple_post.RippleError, match="not settled"):
        rf_ripple_post.shift_mv(rf_record(-1.7e-3, tau=2e-6))


@pytest.mark.parametrize("window", [0, 2])
def test_shift_refuses_a_window_off_the_live_state(window):
    with pytest.raises(bench.CheckError):
        rf_ripple_post.shift_mv(rf_record(-1.7e-3, broken_window=window))


def test_shift_needs_two_windows():
    record = {name: values[RF_TIME < 1.9e-6] for name, values in rf_record(-1.7e-3).items()}
    with pytest.raises(rf_ripple_post.RippleError, match="fewer than the two"):
        rf_ripple_post.shift_mv(record)


def test_rf_figures_from_a_file(tmp_path):
    record = rf_record(-1.7e-3)
    rows = np.column_stack([record[name] for name in rf_ripple_post.COLUMNS])
    np.savetxt(tmp_path / "rf_ripple.txt", rows, header=" ".join(rf_ripple_post.COLUMNS), comments="")
    figures = rf_ripple_post.figures(tmp_path)
    assert figures["shift_mv"] == pytest.approx(-1.7, abs=2e-4)
    assert figures["abs_shift_mv"] == pytest.approx(1.7, abs=2e-4)
    (tmp_path / "rf_ripple.txt").write_text("time v(vref)\n0 0.3\n1e-9 0.3\n")
    with pytest.raises(ValueError):
        rf_ripple_post.figures(tmp_path)


def test_shift_refuses_a_dead_start():
    record = rf_record(-1.7e-3)
    record["i(vsup)"] = np.where(RF_TIME < rf_ripple_post.RIPPLE_START, -0.01e-6, record["i(vsup)"])
    with pytest.raises(bench.CheckError, match="before the ripple"):
        rf_ripple_post.shift_mv(record)
