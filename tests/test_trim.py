# ----------------------------------------------------------------------------
# test_trim.py   Count to trim code conversion
# ----------------------------------------------------------------------------

import pytest

from ennead.trim import TrimRejected, bits, trim_code, trim_factor


# ----------------------------------------------------------------------------
# Rejected counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [0, 601, 987, 65535, None])
def test_rejected(count):
    with pytest.raises(TrimRejected):
        trim_code(count)


def test_rejected_is_value_error():
    assert issubclass(TrimRejected, ValueError)


@pytest.mark.parametrize("count", [800.0, "800", True])
def test_rejected_not_integer(count):
    with pytest.raises(TrimRejected, match="not an integer"):
        trim_code(count)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, code", [
    (667, 5),
    (800, 16),
    (980, 31),
    (602, 0),
    (986, 31),
    (794, 16),
    (806, 16),
])
def test_code(count, code):
    assert trim_code(count) == code


@pytest.mark.parametrize("count, ratio, code", [
    (800, 1.02, 17),
    (750, 1.02, 13),
    (800, 0.97, 14),
])
def test_code_with_ratio(count, ratio, code):
    assert trim_code(count, ratio) == code


@pytest.mark.parametrize("count, ratio", [(980, 1.02), (602, 0.98)])
def test_code_out_of_range_after_ratio(count, ratio):
    with pytest.raises(TrimRejected, match="outside 0 to 31"):
        trim_code(count, ratio)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_ratio(ratio):
    with pytest.raises(ValueError):
        trim_code(800, ratio)


def test_code_within_half_step():
    for count in range(602, 987):
        assert abs(trim_factor(trim_code(count)) - count / 800) <= 0.0075 + 1e-12


# ----------------------------------------------------------------------------
# Factor and pins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, factor", [(0, 0.76), (16, 1.0), (31, 1.225)])
def test_trim_factor(code, factor):
    assert trim_factor(code) == pytest.approx(factor, abs=1e-12)


@pytest.mark.parametrize("code, pins", [
    (16, (1, 0, 0, 0, 0)),
    (5,  (0, 0, 1, 0, 1)),
    (31, (1, 1, 1, 1, 1)),
    (0,  (0, 0, 0, 0, 0)),
])
def test_bits(code, pins):
    assert bits(code) == pins


@pytest.mark.parametrize("code", [-1, 32, 1.5])
def test_bad_code(code):
    with pytest.raises(ValueError):
        bits(code)
    with pytest.raises(ValueError):
        trim_factor(code)
