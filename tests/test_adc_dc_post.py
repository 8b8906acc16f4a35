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


SEQUENCE = [0.15, 1.05, 0.21, 0.99, 0.27, 0.93, 0.33, 0.87, 0.39, 0.81, 0.45, 0.75, 0.51, 0.69, 0.57, 0.63]


def sequence_rows(clk):
    """Settled rows in the order the deck applies the levels."""
    settled = dict((vin, code) for _, vin, code in rows(clk))
    applied = [float(min(LEVELS, key=lambda value: abs(value - vin))) for vin in SEQUENCE]
    return [[clk, level, settled[level]] for level in applied]


def first_rows(errors=None, clk=128000, every_step=False):
    """First conversions as the deck writes them: after each step of 0.5 V or more, or every step."""
    errors = errors or {}
    applied = sequence_rows(clk)
    table = []
    before = applied[-1][1]
    for vin, (_, level, code) in zip(SEQUENCE, applied):
        if every_step or abs(level - before) >= adc_dc_post.LARGE_STEP_V:
            table.append([clk, before, level, code + errors.get(vin, 0)])
        before = level
    return table


def test_large_steps_are_those_of_the_sequence():
    steps = adc_dc_post.large_steps(sequence_rows(128000), 128000)
    assert len(steps) == 7
    assert len(first_rows()) == 7


def test_first_error_known_answer():
    table = first_rows({1.05: -3})
    assert adc_dc_post.first_error(sequence_rows(128000), table) == pytest.approx(3)


def test_first_error_takes_the_worst_in_either_order():
    assert adc_dc_post.first_error(sequence_rows(128000), first_rows({1.05: 2, 0.21: -1})) == pytest.approx(2)
    assert adc_dc_post.first_error(sequence_rows(128000), first_rows({1.05: 1, 0.21: -2})) == pytest.approx(2)


def test_first_error_ignores_small_steps():
    # 0.63 follows 0.57, a step of 60 mV
    table = first_rows({0.63: 5}, every_step=True)
    assert adc_dc_post.first_error(sequence_rows(128000), table) == pytest.approx(0)


def test_first_error_missing_step_fails():
    # the last large step is 0.33 V to 0.87 V
    with pytest.raises(MeasureError, match="0.87"):
        adc_dc_post.first_error(sequence_rows(128000), first_rows()[:-1])


def test_first_error_without_large_steps_fails():
    small = [row for row in first_rows(every_step=True) if abs(row[2] - row[1]) < 0.5]
    with pytest.raises(MeasureError):
        adc_dc_post.first_error(sequence_rows(128000)[8:], small)


def test_first_error_without_settled_code_fails():
    table = first_rows() + [[128000, 0.15, 1.11, 500]]
    with pytest.raises(MeasureError, match="no settled code"):
        adc_dc_post.first_error(sequence_rows(128000), table)


def test_first_error_of_another_rate_fails():
    with pytest.raises(MeasureError):
        adc_dc_post.first_error(sequence_rows(128000), first_rows(clk=16000)[:3] + first_rows()[3:])


def test_first_error_garbled_file_fails(tmp_path):
    (tmp_path / "adc_dc.txt").write_text("\n".join(" ".join(str(x) for x in row) for row in rows(16000) + rows(128000)))
    table = first_rows()
    lines = [" ".join(str(x) for x in row) for row in table]
    lines[3] = lines[3].replace(str(table[3][3]), "nan")
    (tmp_path / "adc_first.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        adc_dc_post.main(tmp_path, 1.2)


def test_first_error_missing_file_fails(tmp_path):
    (tmp_path / "adc_dc.txt").write_text("\n".join(" ".join(str(x) for x in row) for row in rows(16000) + rows(128000)))
    with pytest.raises(MeasureError):
        adc_dc_post.main(tmp_path, 1.2)
