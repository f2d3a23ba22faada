import numpy as np
import pytest

from satref.spread import predict_trimmed

# outputs rising 1% a code from 0.255 V, so 0.3 V sits mid-range
OUTPUTS = {code: 0.255 * 1.01 ** code for code in range(32)}


def test_without_spread_every_part_takes_the_nearest_code():
    result = predict_trimmed(OUTPUTS, 0.0, 0.300, 0.297, 0.303, samples=10)
    nearest = min(OUTPUTS, key=lambda code: abs(OUTPUTS[code] - 0.300))
    assert set(result["codes"]) == {nearest}
    assert result["trimmed"] == pytest.approx(OUTPUTS[nearest])
    assert result["outside"] == 0


def test_trimmed_error_stays_within_half_a_step():
    result = predict_trimmed(OUTPUTS, 0.02, 0.300, 0.297, 0.303, samples=20_000)
    assert np.max(np.abs(result["trimmed"] / 0.300 - 1)) < 0.0051
    assert result["outside"] == 0


def test_parts_beyond_the_range_keep_the_nearer_end_and_are_counted():
    result = predict_trimmed({0: 0.29, 1: 0.295}, 0.0, 0.300, 0.297, 0.303, samples=5)
    assert set(result["codes"]) == {1} and result["outside"] == 5
    result = predict_trimmed({0: 0.305, 1: 0.31}, 0.0, 0.300, 0.297, 0.303, samples=5)
    assert set(result["codes"]) == {0} and result["outside"] == 5


def test_code_order_does_not_matter():
    shuffled = dict(sorted(OUTPUTS.items(), reverse=True))
    first = predict_trimmed(OUTPUTS, 0.02, 0.300, 0.297, 0.303, samples=1000)
    second = predict_trimmed(shuffled, 0.02, 0.300, 0.297, 0.303, samples=1000)
    assert np.array_equal(first["trimmed"], second["trimmed"])


def test_a_doubled_sigma_doubles_the_spread_of_delta():
    narrow = predict_trimmed(OUTPUTS, 0.01, 0.300, 0.297, 0.303, samples=50_000)
    wide = predict_trimmed(OUTPUTS, 0.02, 0.300, 0.297, 0.303, samples=50_000)
    assert np.std(wide["delta"]) / np.std(narrow["delta"]) == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("outputs, sigma, target", [
    ({0: 0.3}, 0.01, 0.300),
    ({0: 0.29, 1: float("nan")}, 0.01, 0.300),
    ({0: 0.29, 1: -0.31}, 0.01, 0.300),
    (OUTPUTS, -0.01, 0.300),
    (OUTPUTS, 0.01, 0.310),
])
def test_garbled_input_fails(outputs, sigma, target):
    with pytest.raises(ValueError):
        predict_trimmed(outputs, sigma, target, 0.297, 0.303)
