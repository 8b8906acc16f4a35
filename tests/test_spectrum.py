import math

import numpy as np
import pytest

from measure import spectrum
from measure.figures import MeasureError

POINTS = 4096
SAMPLE_HZ = 8000.0
BIN = 51


def tone(amplitude=400.0, noise=0.0, seed=3):
    n = np.arange(POINTS)
    rng = np.random.default_rng(seed)
    return 512 + amplitude * np.sin(2 * math.pi * BIN * n / POINTS + 0.3) + noise * rng.standard_normal(POINTS)


def test_sndr_of_known_noise():
    # 400 peak against 1 rms of white noise is 20 log10(400 / sqrt(2)) = 49.03 dB
    assert spectrum.sndr_db(tone(noise=1.0), BIN) == pytest.approx(49.03, abs=0.1)


def test_double_noise_costs_six_db():
    first = spectrum.sndr_db(tone(noise=1.0), BIN)
    second = spectrum.sndr_db(tone(noise=2.0), BIN)
    assert first - second == pytest.approx(6.02, abs=0.15)


def test_harmonic_counts_as_error():
    n = np.arange(POINTS)
    codes = tone() + 4.0 * np.sin(2 * math.pi * 3 * BIN * n / POINTS)
    assert spectrum.sndr_db(codes, BIN) == pytest.approx(20 * math.log10(400 / 4), abs=0.01)


def test_wrong_bin_is_not_the_signal():
    assert spectrum.sndr_db(tone(noise=1.0), BIN + 2) < 0


def test_error_rms_matches_the_noise():
    assert spectrum.error_rms(tone(noise=0.5), BIN * SAMPLE_HZ / POINTS, SAMPLE_HZ) == pytest.approx(0.5, rel=0.05)


def test_coherent_bin():
    assert spectrum.coherent_bin(BIN * SAMPLE_HZ / POINTS, SAMPLE_HZ, POINTS) == BIN


@pytest.mark.parametrize("cycles", [50.0, 51.5, 0.0, 2049.0])
def test_coherent_bin_refuses(cycles):
    with pytest.raises(MeasureError):
        spectrum.coherent_bin(cycles * SAMPLE_HZ / POINTS, SAMPLE_HZ, POINTS)


def test_short_or_flat_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db([1, 2, 3], 1)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.full(POINTS, 512.0), BIN)
