"""Box-method temperature coefficient."""

import numpy as np


def box_tc_ppm(temps, values, reference=None):
    """Return the box-method TC in ppm/C.

    The box spans the full value and temperature ranges and is normalized to
    the value at the reference temperature (interpolated, and it must lie
    within the sweep) or, without one, to the mean value. The result is
    positive for a positive normalizing value.

    Raises ValueError on fewer than two points, unequal lengths, non-finite
    entries, duplicate temperatures, a zero span or a zero normalizing value.
    """
    temps = np.asarray(temps, dtype=float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    if temps.size != values.size:
        raise ValueError(f"{temps.size} temperatures but {values.size} values")
    if temps.size < 2:
        raise ValueError("the box method needs at least two points")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ValueError("temperatures and values must be finite")

    order = np.argsort(temps)
    temps, values = temps[order], values[order]
    if np.any(np.diff(temps) == 0):
        raise ValueError("duplicate temperatures in the sweep")
    span = temps[-1] - temps[0]
    if span <= 0:
        raise ValueError("the temperature span is zero")

    if reference is None:
        v_ref = float(np.mean(values))
    else:
        if not temps[0] <= reference <= temps[-1]:
            raise ValueError(f"reference temperature {reference} is outside the sweep {temps[0]} to {temps[-1]}")
        v_ref = float(np.interp(reference, temps, values))
    if v_ref == 0:
        raise ValueError("the normalizing value is zero")

    return float((values.max() - values.min()) / (abs(v_ref) * span) * 1e6)
