"""Transient measurements on ngspice wrdata records."""

from pathlib import Path

import numpy as np

from satref.arrays import paired


def _trace(time, values):
    time, values = paired(time, values, "time", "waveform")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if time[-1] == time[0]:
        raise ValueError("the record has zero length")
    return time, values


def settling_time(time, values, tol, final=None, start=0.0):
    """Return the time from start until the waveform last leaves the band.

    The band is final * (1 +- tol), with final the last sample unless given.
    The exit from the band is interpolated linearly between the last sample
    outside it and the next one. Samples before start are ignored, and a
    waveform that never leaves the band after start returns zero.

    Raises ValueError if the last sample is outside the band (it never
    settles in the record), on time that is not monotonic, on a start
    outside the record, on tol <= 0 or on a zero final value.
    """
    time, values = _trace(time, values)
    if not tol > 0:
        raise ValueError(f"tolerance must be positive: {tol}")
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"start {start:.6g} is outside the record {time[0]:.6g} to {time[-1]:.6g}")
    final = float(values[-1] if final is None else final)
    if final == 0 or not np.isfinite(final):
        raise ValueError(f"final value must be finite and non-zero: {final}")

    half_band = tol * abs(final)
    deviation = np.abs(values - final)
    outside = (deviation > half_band) & (time >= start)
    if outside[-1]:
        raise ValueError(
            f"the waveform ends {deviation[-1] / abs(final) * 100:.3g}% away from {final:.6g}, "
            f"outside the {tol * 100:.3g}% band, so it never settles in the record")
    if not np.any(outside):
        return 0.0

    # Band exit between the last outside sample and the next
    last = int(np.nonzero(outside)[0][-1])
    t0, t1 = time[last], time[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    exit_time = t0 if d0 == d1 else t0 + (d0 - half_band) / (d0 - d1) * (t1 - t0)
    return float(max(exit_time, start) - start)


def _window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated into the record."""
    # an end that misses the record by rounding alone is moved onto it
    slack = 1e-9 * (stop - start)
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} is outside the record {time[0]:.6g} to {time[-1]:.6g}")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return window_time, window_values


def window_mean(time, values, start, stop):
    """Time average of the record from start to stop.

    The record is linear between samples, as ngspice draws it, so the
    average is exact for it. Raises ValueError on a window outside the
    record or time that is not monotonic.
    """
    time, values = _trace(time, values)
    window_time, window_values = _window(time, values, start, stop)
    return float(np.trapezoid(window_values, window_time) / (window_time[-1] - window_time[0]))


def tone(time, values, frequency, start, periods):
    """Complex amplitude of the component at frequency over whole periods from start.

    Returns c such that the record holds Re(c exp(j 2 pi f t)) at that
    frequency. The record is taken as linear between samples and each
    segment is integrated exactly. Raises ValueError on a frequency or
    period count that is not positive, on fewer than 10 samples a period,
    and on a window outside the record.
    """
    time, values = _trace(time, values)
    if not frequency > 0 or not periods >= 1 or int(periods) != periods:
        raise ValueError(f"need a positive frequency and a whole number of periods: {frequency}, {periods}")
    stop = start + periods / frequency
    window_time, window_values = _window(time, values, start, stop)
    if window_time.size < 10 * periods:
        raise ValueError(f"{window_time.size} samples in {periods} periods at {frequency:.6g} Hz, fewer than 10 a period")

    # integral of (v0 + slope (t - t0)) exp(-j w t) over each segment
    omega = 2 * np.pi * frequency
    phasor = np.exp(-1j * omega * window_time)
    steps = np.diff(window_time)
    slope = np.diff(window_values) / np.where(steps > 0, steps, 1.0)
    segments = 1j * np.diff(window_values * phasor) / omega + slope * np.diff(phasor) / omega**2
    integral = np.sum(np.where(steps > 0, segments, 0.0))
    return complex(2 * integral / (window_time[-1] - window_time[0]))


def read_columns(path, names):
    """Samples of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns an array of one column a header name, in file order. The header
    must be exactly names (a complex vector has two columns of one name).
    Raises FileNotFoundError on a missing file and ValueError on an empty
    file, other columns, rows of unequal length or non-finite samples.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; the deck did not finish its analysis")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two samples")
    header = lines[0].split()
    if header != list(names):
        raise ValueError(f"{path}: columns {header}, expected {list(names)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise ValueError(f"{path}: {failure}") from None
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {len(names)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    return data


def read_table(path, names):
    """Columns of a wrdata file of real vectors, keyed by their distinct names."""
    if len(set(names)) != len(names):
        raise ValueError(f"repeated column names in {list(names)}")
    data = read_columns(path, names)
    return {name: data[:, index] for index, name in enumerate(names)}


def window_extremes(time, values, window):
    """Lowest and highest value over the last window of the record.

    Raises ValueError on window <= 0, a window longer than the record or
    fewer than two samples inside it.
    """
    time, values = _trace(time, values)
    if not window > 0:
        raise ValueError(f"window must be positive: {window}")
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(f"window {window:.6g} is longer than the record {time[-1] - time[0]:.6g}")
    inside = values[time >= start]
    if inside.size < 2:
        raise ValueError(f"only {inside.size} sample in the last {window:.6g}")
    return float(inside.min()), float(inside.max())


def count_pulses(time, values, low, high):
    """Number of times the waveform rises above high after being below low.

    The two thresholds give hysteresis, so noise around one level is not
    counted. A record that starts above high counts that as one pulse.
    Raises ValueError unless low < high.
    """
    time, values = _trace(time, values)
    if not low < high:
        raise ValueError(f"thresholds must rise: low {low}, high {high}")
    pulses, armed = 0, True
    for value in values:
        if armed and value > high:
            pulses += 1
            armed = False
        elif value < low:
            armed = True
    return pulses
