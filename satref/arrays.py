"""Checks shared by the measurements on sampled data."""

import numpy as np


def paired(scale, values, scale_name, values_name, dtype=float):
    """Two equal, finite one-dimensional arrays of at least two samples."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise ValueError(f"{scale_name} has shape {scale.shape}, {values_name} has {values.shape}")
    if scale.size < 2:
        raise ValueError(f"{values_name} needs at least two samples")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise ValueError(f"non-finite {scale_name} or {values_name} samples")
    return scale, values


def spectrum(freq, values, values_name, dtype=None):
    """A frequency grid that is positive and rising, with one value a point."""
    freq, values = paired(freq, values, "frequency", values_name, dtype)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly rising")
    return freq, values
