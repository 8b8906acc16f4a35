import numpy as np
import pytest

from measure import adc_dc_post, endpoint
from measure.figures import MeasureError

LEVELS = np.linspace(0.15, 1.05, 16)


def rows(clk, bump_index=None, bump=0.0):
    codes = endpoint.ideal_code(LEVELS, 1.2)
    if bump_index is not None:
        codes[bump_index] += bump
    return [[clk, vin, code] for vin, code in zip(LEVELS, codes)]


def test_each_rate_judged_on_its_own():
    results = adc_dc_post.figures(rows(16000, 4, 1.5) + rows(128000, 9, -0.5), 1.2)
    assert results[16000]["inl_lsb"] == pytest.approx(1.5)
    assert results[128000]["inl_lsb"] == pytest.approx(0.5)
    swapped = adc_dc_post.figures(rows(16000, 4, -0.5) + rows(128000, 9, 1.5), 1.2)
    assert swapped[16000]["inl_lsb"] == pytest.approx(0.5)
    assert swapped[128000]["inl_lsb"] == pytest.approx(1.5)


def test_missing_level_fails():
    with pytest.raises(MeasureError):
        adc_dc_post.figures(rows(16000)[:-1], 1.2)


def test_no_rows_fail():
    with pytest.raises(MeasureError):
        adc_dc_post.figures([], 1.2)
