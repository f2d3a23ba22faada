"""Trim-code search for the reference output."""

import math
from dataclasses import dataclass, field
from typing import Callable


class TrimError(RuntimeError):
    """The search could not trust the measured values."""

    def __init__(self, message, evaluations):
        super().__init__(message)
        self.evaluations = list(evaluations)


class TrimRangeError(TrimError):
    """The target lies outside the span of the end codes."""

    def __init__(self, message, evaluations, nearest):
        super().__init__(message, evaluations)
        self.nearest = nearest


@dataclass
class TrimResult:
    code: int
    value: float
    target: float
    evaluations: list = field(default_factory=list)

    @property
    def error(self):
        return self.value - self.target


def search_code(measure: Callable[[int], float], target: float, low: int = 0, high: int = 31) -> TrimResult:
    """Find the code in [low, high] whose measured output is nearest to target.

    The output must be monotonic in the code, rising or falling; the direction
    is taken from the two end codes. The end codes are measured first, then a
    bisection narrows the bracket to two adjacent codes, so 32 codes take
    7 calls of measure. A tie between the bracketing codes goes to the lower
    code.

    A target outside the range of the end codes raises TrimRangeError, whose
    ``nearest`` holds the end code closer to the target and its value, so a
    caller that wants to report an untrimmable sample can still do so.
    TrimError is raised on a non-finite value, on equal end values and on a
    value that falls outside its bracket (a measure that is not monotonic).
    Every exception carries the (code, value) pairs measured so far.
    """
    if not math.isfinite(target):
        raise ValueError(f"trim target is not finite: {target!r}")
    if high <= low:
        raise ValueError(f"code range is empty: low={low}, high={high}")

    evaluations = []

    def evaluate(code):
        value = float(measure(code))
        evaluations.append((code, value))
        if not math.isfinite(value):
            raise TrimError(f"code {code} measured a non-finite value: {value}", evaluations)
        return value

    value_low = evaluate(low)
    value_high = evaluate(high)
    if value_low == value_high:
        raise TrimError(f"codes {low} and {high} give the same value {value_low}, so the output does not move with the code", evaluations)
    rising = value_high > value_low

    # Reachable range
    bottom, top = min(value_low, value_high), max(value_low, value_high)
    if not bottom <= target <= top:
        if abs(value_low - target) <= abs(value_high - target):
            nearest = TrimResult(low, value_low, target, list(evaluations))
        else:
            nearest = TrimResult(high, value_high, target, list(evaluations))
        raise TrimRangeError(
            f"target {target:.6g} is outside the reachable range {bottom:.6g} to {top:.6g}; "
            f"the nearest end is code {nearest.code} at {nearest.value:.6g}",
            evaluations, nearest)

    # Bisection
    code_a, value_a = low, value_low
    code_b, value_b = high, value_high
    while code_b - code_a > 1:
        code_mid = (code_a + code_b) // 2
        value_mid = evaluate(code_mid)
        if not min(value_a, value_b) <= value_mid <= max(value_a, value_b):
            raise TrimError(
                f"code {code_mid} gives {value_mid:.6g}, outside the values {value_a:.6g} and {value_b:.6g} "
                f"of codes {code_a} and {code_b}, so the output is not monotonic in the code",
                evaluations)
        below = value_mid <= target if rising else value_mid >= target
        if below:
            code_a, value_a = code_mid, value_mid
        else:
            code_b, value_b = code_mid, value_mid

    # Nearer of the bracketing pair
    if abs(value_a - target) <= abs(value_b - target):
        return TrimResult(code_a, value_a, target, evaluations)
    return TrimResult(code_b, value_b, target, evaluations)
