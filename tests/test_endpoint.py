import numpy as np
import pytest

from measure import endpoint
from measure.figures import MeasureError

VREF = 1.2
LEVELS = np.linspace(0.15, 1.05, 16)


def ideal():
    return endpoint.ideal_code(LEVELS, VREF)


def test_ideal_transfer():
    assert endpoint.ideal_code(0.6, VREF) == pytest.approx(512)
    assert endpoint.ideal_code(0.1, VREF) == pytest.approx(0)
    result = endpoint.linearity(LEVELS, ideal(), VREF)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_offset_sign():
    assert endpoint.linearity(LEVELS, ideal() + 3, VREF)["offset_lsb"] == pytest.approx(3)
    assert endpoint.linearity(LEVELS, ideal() - 3, VREF)["offset_lsb"] == pytest.approx(-3)


def test_gain_error():
    codes = 512 + (ideal() - 512) * 1.01
    result = endpoint.linearity(LEVELS, codes, VREF)
    assert result["gain_error_lsb"] == pytest.approx(10.24)
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("index, step", [(5, 2.0), (11, -1.5)])
def test_largest_deviation_either_sign(index, step):
    codes = ideal().copy()
    codes[index] += step
    assert endpoint.linearity(LEVELS, codes, VREF)["inl_lsb"] == pytest.approx(abs(step))


def test_worst_of_two_unequal_errors_in_both_orders():
    codes = ideal().copy()
    codes[3] += 0.5
    codes[9] -= 1.75
    forward = endpoint.linearity(LEVELS, codes, VREF)["inl_lsb"]
    backward = endpoint.linearity(LEVELS[::-1], codes[::-1], VREF)["inl_lsb"]
    assert forward == pytest.approx(1.75)
    assert backward == pytest.approx(1.75)


def test_alternating_order_is_sorted_first():
    order = np.array([0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8])
    codes = ideal().copy()
    codes[6] += 1.25
    result = endpoint.linearity(LEVELS[order], codes[order], VREF)
    assert result["inl_lsb"] == pytest.approx(1.25)


def test_repeated_level_fails():
    with pytest.raises(MeasureError):
        endpoint.linearity([0.2, 0.2, 0.5], [100, 101, 400], VREF)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        endpoint.linearity(LEVELS, ideal()[:-1], VREF)
