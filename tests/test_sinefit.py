import math

import numpy as np
import pytest

from measure import sinefit
from measure.figures import MeasureError


def tone(amplitude, offset, phase, count=128, cycles=3):
    n = np.arange(count)
    return offset + amplitude * np.cos(2 * math.pi * cycles * n / count + phase)


def test_amplitude_offset_phase():
    result = sinefit.fit(tone(153.6, 512.0, 0.7), 187.5, 8000)
    assert result["amplitude"] == pytest.approx(153.6, rel=1e-9)
    assert result["offset"] == pytest.approx(512.0, abs=1e-9)
    assert result["phase"] == pytest.approx(0.7, abs=1e-9)


def test_sign_of_phase():
    assert sinefit.fit(tone(10, 0, -1.0), 187.5, 8000)["phase"] == pytest.approx(-1.0, abs=1e-9)


def test_sndr_of_known_noise():
    rng = np.random.default_rng(7)
    noise = rng.standard_normal(4096)
    noise *= 1.0 / np.sqrt(np.mean(noise**2))
    samples = tone(100, 0, 0.3, count=4096, cycles=51) + noise
    # 100^2 / 2 over a unit noise power, less what the three fitted terms take
    assert sinefit.fit(samples, 51 / 4096 * 8000, 8000)["sndr_db"] == pytest.approx(10 * math.log10(5000), abs=0.1)


def test_wrong_frequency_reads_low():
    result = sinefit.fit(tone(100, 0, 0), 2 * 187.5, 8000)
    assert result["amplitude"] < 5


@pytest.mark.parametrize("samples", [[1, 2, 3], np.zeros((16, 2))])
def test_bad_input_fails(samples):
    with pytest.raises(MeasureError):
        sinefit.fit(samples, 187.5, 8000)


def test_tone_above_nyquist_fails():
    with pytest.raises(MeasureError):
        sinefit.fit(tone(1, 0, 0), 5000, 8000)
