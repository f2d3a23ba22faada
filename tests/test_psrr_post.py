import numpy as np
import pytest

from benches import psrr_post

# 300 us of 10 kHz ripple, unevenly sampled like a transient
PSRR_TIME = np.unique(np.concatenate([np.linspace(0, 300e-6, 3001),
                                      np.random.default_rng(3).uniform(0, 300e-6, 500)]))
OMEGA = 2 * np.pi * 1e4


def psrr_record(output_amplitude, phase=0.4, growth=0.0):
    time = PSRR_TIME
    supply = 1.1 + 5e-3 * np.sin(OMEGA * time)
    settling = 2e-4 * np.exp(-time / 10e-6)
    envelope = 1 + growth * time / 300e-6
    output = 0.3 + settling + output_amplitude * envelope * np.sin(OMEGA * time + phase)
    return {"time": time, "v(vdd)": supply, "v(vref)": output}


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


def write_psrr_run(folder, output_amplitude, curve_offset_db=0.0):
    record = psrr_record(output_amplitude)
    rows = np.column_stack([record["time"], record["v(vdd)"], record["v(vref)"]])
    np.savetxt(folder / "psrr_ripple.txt", rows, header="time v(vdd) v(vref)", comments="")
    frequency = np.logspace(2, 6, 81)
    expected = -20 * np.log10(output_amplitude / 5e-3)
    rejection = expected + curve_offset_db + 10 * np.log10(frequency / 1e4)
    np.savetxt(folder / "psrr_curve.txt", np.column_stack([frequency, rejection]))


def test_figures_from_the_record_and_the_curve(tmp_path):
    write_psrr_run(tmp_path, 5e-5, curve_offset_db=0.2)
    figures = psrr_post.figures(tmp_path)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=2e-3)
    assert figures["psrr_ac_db"] == pytest.approx(40.2, abs=1e-6)
    assert figures["psrr_1k_db"] == pytest.approx(30.2, abs=1e-6)
    assert figures["psrr_100k_db"] == pytest.approx(50.2, abs=1e-6)


def test_figures_refuse_a_curve_from_another_state(tmp_path):
    write_psrr_run(tmp_path, 5e-5, curve_offset_db=20.0)
    with pytest.raises(psrr_post.RejectionError, match="not the live state"):
        psrr_post.figures(tmp_path)


def test_figures_need_both_files(tmp_path):
    write_psrr_run(tmp_path, 5e-5)
    (tmp_path / "psrr_curve.txt").unlink()
    with pytest.raises(FileNotFoundError):
        psrr_post.figures(tmp_path)
    with pytest.raises(FileNotFoundError):
        psrr_post.figures(tmp_path / "none")


def test_garbled_curve(tmp_path):
    write_psrr_run(tmp_path, 5e-5)
    (tmp_path / "psrr_curve.txt").write_text("1e2 30\n1e3\n")
    with pytest.raises(ValueError):
        psrr_post.figures(tmp_path)
