import math

import pytest

from satref.trim import TrimError, TrimRangeError, search_code

STEP = 1.3e-3


def rising(code):
    return 0.280 + STEP * code + 2e-6 * code ** 2


def falling(code):
    return 0.320 - STEP * code - 2e-6 * code ** 2


class Counter:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table(code)


def between(table, code, fraction):
    return table(code) + fraction * (table(code + 1) - table(code))


@pytest.mark.parametrize("table", [rising, falling])
@pytest.mark.parametrize("fraction, expected", [(0.3, 15), (0.7, 16)])
def test_nearer_code_below_and_above(table, fraction, expected):
    measure = Counter(table)
    result = search_code(measure, between(table, 15, fraction))

    assert result.code == expected
    assert result.value == table(expected)
    assert len(measure.calls) <= 7
    assert [code for code, _ in result.evaluations] == measure.calls
    assert all(value == table(code) for code, value in result.evaluations)


@pytest.mark.parametrize("table", [rising, falling])
@pytest.mark.parametrize("code", [0, 1, 30, 31])
def test_exact_and_end_codes(table, code):
    result = search_code(table, table(code))
    assert result.code == code
    assert result.error == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_tie_goes_to_lower_code(sign):
    # Quarter steps keep the midpoint exact in binary
    assert search_code(lambda code: sign * 0.25 * code, sign * 5.125).code == 20


@pytest.mark.parametrize("table, beyond, nearest", [
    (rising, +1, 31), (rising, -1, 0), (falling, +1, 0), (falling, -1, 31)])
def test_target_out_of_range(table, beyond, nearest):
    top = max(table(0), table(31))
    bottom = min(table(0), table(31))
    target = top + 0.01 if beyond > 0 else bottom - 0.01

    with pytest.raises(TrimRangeError, match="outside the reachable range") as failure:
        search_code(table, target)
    assert failure.value.nearest.code == nearest
    assert failure.value.nearest.value == table(nearest)
    assert len(failure.value.evaluations) == 2


def test_non_finite_value():
    with pytest.raises(TrimError, match="non-finite"):
        search_code(lambda code: math.nan if code == 15 else rising(code), rising(10))


def test_non_monotonic():
    with pytest.raises(TrimError, match="not monotonic"):
        search_code(lambda code: 0.5 if code == 15 else rising(code), rising(10))


def test_flat_ends():
    with pytest.raises(TrimError, match="same value"):
        search_code(lambda code: 0.3, 0.3)


def test_bad_arguments():
    with pytest.raises(ValueError):
        search_code(rising, 0.3, low=5, high=5)
    with pytest.raises(ValueError):
        search_code(rising, math.nan)
