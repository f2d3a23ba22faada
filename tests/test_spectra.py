import numpy as np
import pytest

from satref.spectra import integrate_noise, line_regulation_pct_per_v, psrr_db

FREQ = np.logspace(0, 6, 61)


def test_white_noise():
    density = np.full(FREQ.size, 100e-9)
    expected = 100e-9 * np.sqrt(1e5 - 10)
    assert integrate_noise(FREQ, density, 10, 1e5) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_with_band_edges_off_grid():
    density = 1e-6 / np.sqrt(FREQ)
    expected = 1e-6 * np.sqrt(np.log(5e4 / 15))
    assert integrate_noise(FREQ, density, 15, 5e4) == pytest.approx(expected, rel=1e-9)


def test_flicker_plus_white():
    corner = 1e3
    density = 50e-9 * np.sqrt(1 + corner / FREQ)
    expected = 50e-9 * np.sqrt((1e5 - 10) + corner * np.log(1e4))
    assert integrate_noise(FREQ, density, 10, 1e5) == pytest.approx(expected, rel=5e-4)


@pytest.mark.parametrize("band", [(0.5, 1e5), (10, 2e6), (1e3, 1e3), (1e4, 10)])
def test_band_outside_data(band):
    with pytest.raises(ValueError):
        integrate_noise(FREQ, np.full(FREQ.size, 1e-7), *band)


@pytest.mark.parametrize("freq, density", [
    (FREQ, np.where(FREQ > 1e3, np.nan, 1e-7)),
    (FREQ, np.where(FREQ > 1e3, -1e-7, 1e-7)),
    (FREQ[:-1], np.full(FREQ.size, 1e-7)),
    (FREQ[::-1], np.full(FREQ.size, 1e-7)),
])
def test_noise_bad_input(freq, density):
    with pytest.raises(ValueError):
        integrate_noise(freq, density, 10, 1e5)


@pytest.mark.parametrize("complex_transfer", [False, True])
def test_psrr_off_grid(complex_transfer):
    # Transfer rising at 20 dB/decade, -60 dB at 1 kHz
    transfer = 1e-3 * FREQ / 1e3
    if complex_transfer:
        transfer = transfer * np.exp(1j * 0.7)
    assert psrr_db(FREQ, transfer, 15e3) == pytest.approx(-20 * np.log10(0.015), rel=1e-9)
    assert psrr_db(FREQ, transfer, 10e3) == pytest.approx(40.0, rel=1e-9)


def test_psrr_bad_input():
    transfer = np.full(FREQ.size, 1e-2)
    with pytest.raises(ValueError):
        psrr_db(FREQ, transfer, 2e6)
    with pytest.raises(ValueError):
        psrr_db(FREQ, np.zeros(FREQ.size), 1e3)
    with pytest.raises(ValueError):
        psrr_db(FREQ[:5], transfer, 2.0)


@pytest.mark.parametrize("points", [
    (1.1, 0.25, 1.32, 0.30),
    (1.32, 0.30, 1.1, 0.25),
])
def test_line_regulation_uses_lower_supply(points):
    assert line_regulation_pct_per_v(*points) == pytest.approx(0.05 / 0.25 / 0.22 * 100, rel=1e-12)


def test_line_regulation_falling_output():
    assert line_regulation_pct_per_v(1.1, 0.3000, 1.32, 0.2994) == pytest.approx(0.0006 / 0.3 / 0.22 * 100, rel=1e-9)


@pytest.mark.parametrize("points", [(1.1, 0.3, 1.1, 0.31), (1.1, 0.0, 1.32, 0.3), (1.1, np.nan, 1.32, 0.3)])
def test_line_regulation_bad_input(points):
    with pytest.raises(ValueError):
        line_regulation_pct_per_v(*points)
