"""Trimmed-output spread predicted from the output of each code and an untrimmed sigma."""

import numpy as np


def predict_trimmed(outputs, sigma, target, low, high, samples=100_000, seed=1):
    """Trim many parts whose outputs are the nominal ones scaled by 1 + delta.

    outputs maps each code to the nominal output at the trim point, and sigma
    is the relative sigma of delta, which mismatch gives every code alike.
    Each part takes the code whose output is nearest to the target; a part
    whose target lies beyond both end codes keeps the nearer end. Returns the
    deltas, the chosen codes, the trimmed outputs and the count outside
    low to high.
    """
    codes = sorted(outputs)
    values = np.array([outputs[code] for code in codes], dtype=float)
    if values.size < 2:
        raise ValueError("a trim needs at least two codes")
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ValueError("every output must be finite and positive")
    if not (np.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"sigma must be finite and not negative, got {sigma}")
    if not low < target < high:
        raise ValueError(f"the target {target} must lie between {low} and {high}")
    if samples < 1:
        raise ValueError("at least one sample")

    delta = np.random.default_rng(seed).normal(0.0, sigma, samples)
    parts = np.outer(1 + delta, values)
    chosen = np.argmin(np.abs(parts - target), axis=1)
    trimmed = parts[np.arange(samples), chosen]
    outside = int(np.count_nonzero((trimmed < low) | (trimmed > high)))
    return {"delta": delta, "codes": np.array(codes)[chosen], "trimmed": trimmed, "outside": outside}
