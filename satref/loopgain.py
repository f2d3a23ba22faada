"""Loop gain from Middlebrook's double injection, and its margins."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from satref.arrays import spectrum


def _complex_pair(forward, back, label, divides=True):
    forward = np.asarray(forward, dtype=complex)
    back = np.asarray(back, dtype=complex)
    if forward.shape != back.shape:
        raise ValueError(f"{label}: forward has shape {forward.shape}, return has {back.shape}")
    if forward.size == 0:
        raise ValueError(f"{label}: no samples")
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(back))):
        raise ValueError(f"{label}: non-finite samples")
    if divides and np.any(forward == 0):
        raise ValueError(f"{label}: the forward quantity is zero at some frequency")
    return forward, back


def voltage_gain(v_forward, v_return):
    """Return T_v = -v_return / v_forward from a voltage-injection run.

    Both are node voltages on either side of the series injection source,
    whose positive node is on the forward side (where the loop path begins)
    and negative node on the return side.
    """
    v_forward, v_return = _complex_pair(v_forward, v_return, "voltage injection")
    return -v_return / v_forward


def current_gain(i_forward, i_return):
    """Return T_i = -i_return / i_forward from a current-injection run.

    Both currents flow in the direction of travel around the loop:
    i_forward from the injection node into the forward side, and i_return
    from the return side into the injection node. With zero-volt sensing
    sources, that is Vf with its positive node at the injection node and Vr
    with its positive node on the return side.
    """
    i_forward, i_return = _complex_pair(i_forward, i_return, "current injection")
    return -i_return / i_forward


def combine(t_v, t_i):
    """Return Middlebrook's T = (T_v T_i - 1) / (T_v + T_i + 2).

    T is the gain around a negative-feedback loop with the inversion taken
    out, so it is positive and real at DC.

    Raises ValueError on mismatched, empty or non-finite input, or where
    the denominator vanishes.
    """
    t_v, t_i = _complex_pair(t_v, t_i, "double injection", divides=False)
    denominator = t_v + t_i + 2
    if np.any(denominator == 0):
        raise ValueError("double injection: T_v + T_i + 2 is zero at some frequency")
    return (t_v * t_i - 1) / denominator


def loop_gain(v_forward, v_return, i_forward, i_return):
    """Return the loop gain T from both injection runs (same frequency grid)."""
    return combine(voltage_gain(v_forward, v_return), current_gain(i_forward, i_return))


def read_injection(path, names):
    """Frequency and one complex array per name from an ac wrdata file.

    The file is written with wr_singlescale and wr_vecnames, so its header
    is frequency and then each name twice (real and imaginary part). One
    frequency is enough. Raises FileNotFoundError on a missing file and
    ValueError on other columns, no rows or non-finite samples.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; the deck did not finish its injection run")
    lines = path.read_text().splitlines()
    columns = ["frequency"] + [name for name in names for _ in range(2)]
    if not lines or lines[0].split() != columns:
        header = lines[0].split() if lines else []
        raise ValueError(f"{path}: columns {header}, expected {columns}")
    if len(lines) < 2:
        raise ValueError(f"{path} holds no frequency")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise ValueError(f"{path}: {failure}") from None
    if data.shape[1] != len(columns):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {len(columns)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]


def read_loop_gain(voltage_path, voltage_names, current_path, current_names):
    """Frequency and loop gain T from the files of a voltage and a current injection run.

    voltage_names are the forward and return voltages, current_names the
    forward and return currents, as voltage_gain and current_gain take
    them. Raises ValueError when the two runs have different frequencies.
    """
    freq, (v_forward, v_return) = read_injection(voltage_path, voltage_names)
    freq_current, (i_forward, i_return) = read_injection(current_path, current_names)
    if freq.shape != freq_current.shape or not np.allclose(freq, freq_current, rtol=1e-9):
        raise ValueError(f"{voltage_path} and {current_path} hold different frequencies")
    return freq, loop_gain(v_forward, v_return, i_forward, i_return)


@dataclass
class Margins:
    crossover_hz: float
    phase_margin_deg: float
    dc_gain_db: float
    crossings: list


def margins(freq, gain):
    """Return the crossover frequency, phase margin and low-frequency gain of T.

    T follows the sign of combine, positive at DC for negative feedback. The
    phase margin is 180 degrees plus the phase of T at crossover, with the
    phase unwrapped from the lowest frequency, so a one-pole loop shows
    close to 90 degrees.
    The crossover is interpolated linearly in log |T| against log frequency,
    and the phase likewise. If |T| crosses unity more than once, every
    crossing is listed in ``crossings`` as (frequency, phase margin) and the
    crossing with the smallest phase margin is reported. The low-frequency
    gain is |T| at the first sample, in dB.

    Raises ValueError on empty, mismatched or non-finite arrays, on a
    frequency grid that is not positive and rising, on a T whose real part
    is not positive at the lowest frequency (the wrong sign for negative
    feedback), and when |T| never crosses unity in the sweep.
    """
    freq, gain = spectrum(freq, gain, "loop gain", dtype=complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is zero at some frequency")
    if gain[0].real <= 0:
        raise ValueError(
            f"the loop gain at {freq[0]:.3g} Hz has phase {np.degrees(np.angle(gain[0])):.1f} deg, "
            "so it is not positive at low frequency; check the sign of the injection or start the sweep lower")

    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Unity crossings
    crossings = []
    above = log_magnitude >= 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        step = (0 - log_magnitude[index]) / (log_magnitude[index + 1] - log_magnitude[index])
        log_cross = log_freq[index] + step * (log_freq[index + 1] - log_freq[index])
        phase_cross = phase[index] + step * (phase[index + 1] - phase[index])
        crossings.append((float(10 ** log_cross), float(180 + phase_cross)))
    if not crossings:
        raise ValueError(
            f"|T| never crosses unity between {freq[0]:.3g} and {freq[-1]:.3g} Hz "
            f"(from {20 * log_magnitude[0]:.1f} to {20 * log_magnitude[-1]:.1f} dB)")

    crossover_hz, phase_margin = min(crossings, key=lambda crossing: crossing[1])
    return Margins(crossover_hz, phase_margin, float(20 * log_magnitude[0]), crossings)
