"""Noise, PSRR and line-regulation figures."""

import numpy as np

from satref.arrays import spectrum

# We let a band edge sit this far (relative) outside the data, because
# ngspice prints its sweep frequencies rounded.
_EDGE_SLACK = 1e-9


def _inside(freq, f, label):
    if not freq[0] * (1 - _EDGE_SLACK) <= f <= freq[-1] * (1 + _EDGE_SLACK):
        raise ValueError(f"{label} {f:.6g} Hz is outside the data, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return min(max(f, freq[0]), freq[-1])


def _segment_power(f0, f1, s0, s1):
    # Each segment is a power law s0 * (f / f0)^k, exact for white and 1/f
    # noise. Zero density falls back to a trapezoid.
    if s0 <= 0 or s1 <= 0:
        return (s0 + s1) / 2 * (f1 - f0)
    ratio = f1 / f0
    exponent = np.log(s1 / s0) / np.log(ratio)
    if abs(exponent + 1) < 1e-9:
        return s0 * f0 * np.log(ratio)
    return s0 * f0 / (exponent + 1) * (ratio ** (exponent + 1) - 1)


def _power_at(freq, power, f):
    index = int(np.clip(np.searchsorted(freq, f) - 1, 0, freq.size - 2))
    f0, f1 = freq[index], freq[index + 1]
    s0, s1 = power[index], power[index + 1]
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (f - f0) / (f1 - f0)
    return s0 * (s1 / s0) ** (np.log(f / f0) / np.log(f1 / f0))


def integrate_noise(freq, density, f_low, f_high):
    """Return the rms noise in V over f_low to f_high from a density in V/sqrt(Hz).

    The power density is integrated as a power law between samples, which is
    accurate on the log-spaced grid of an ngspice .noise sweep. Raises
    ValueError if the band is not inside the data, on f_low >= f_high, on
    negative or non-finite density, or on mismatched arrays.
    """
    freq, density = spectrum(freq, density, "noise density")
    density = density.astype(float)
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    if not f_low < f_high:
        raise ValueError(f"band must rise: {f_low} to {f_high} Hz")
    f_low = _inside(freq, f_low, "lower band edge")
    f_high = _inside(freq, f_high, "upper band edge")

    power = density ** 2
    inner = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inner], [f_high]))
    values = np.concatenate(([_power_at(freq, power, f_low)], power[inner], [_power_at(freq, power, f_high)]))
    total = sum(_segment_power(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(grid.size - 1))
    return float(np.sqrt(total))


def psrr_db(freq, transfer, at):
    """Return the PSRR in dB at frequency at, from the supply-to-output transfer.

    PSRR is -20 log10 |vout / vsupply|, with the dB value interpolated
    linearly in log frequency. The transfer may be complex or a magnitude.
    Raises ValueError if at is outside the data, on a zero transfer or on
    mismatched or non-finite arrays.
    """
    freq, transfer = spectrum(freq, transfer, "transfer")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise ValueError("the transfer is zero at some frequency")
    at = _inside(freq, at, "PSRR frequency")
    return float(-np.interp(np.log10(at), np.log10(freq), 20 * np.log10(magnitude)))


def line_regulation_pct_per_v(vdd_1, vout_1, vdd_2, vout_2):
    """Return the line regulation in %/V, always positive.

    The output change is normalized to the output at the lower supply,
    whichever order the points are given in. Raises ValueError on equal
    supplies, a zero output at the lower supply or non-finite input.
    """
    points = [float(vdd_1), float(vout_1), float(vdd_2), float(vout_2)]
    if not all(np.isfinite(points)):
        raise ValueError(f"non-finite supply or output: {points}")
    if vdd_1 == vdd_2:
        raise ValueError(f"both points are at the same supply, {vdd_1} V")
    if vdd_1 > vdd_2:
        vdd_1, vout_1, vdd_2, vout_2 = vdd_2, vout_2, vdd_1, vout_1
    if vout_1 == 0:
        raise ValueError("the output at the lower supply is zero")
    return float(abs((vout_2 - vout_1) / vout_1 / (vdd_2 - vdd_1) * 100))
