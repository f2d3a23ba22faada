"""Transient measurements: settling time and window averages."""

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


def window_average(time, values, window):
    """Return the trapezoid average of values over the last window of the record.

    The window start is interpolated. Raises ValueError on window <= 0, a
    window longer than the record, non-monotonic time or non-finite samples.
    """
    time, values = _trace(time, values)
    if not window > 0:
        raise ValueError(f"window must be positive: {window}")
    t_start = time[-1] - window
    if t_start < time[0]:
        raise ValueError(f"window {window:.6g} is longer than the record {time[-1] - time[0]:.6g}")

    keep = time > t_start
    window_time = np.concatenate(([t_start], time[keep]))
    window_values = np.concatenate(([np.interp(t_start, time, values)], values[keep]))
    area = np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1]) / 2)
    return float(area / window)
