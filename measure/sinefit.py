"""Three-parameter sine fit at a known frequency (IEEE 1057 style, frequency not refined)."""

import math

import numpy as np

from .figures import MeasureError


def fit(samples, tone_hz, sample_hz):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasureError("a sine fit needs at least 8 samples")
    if not 0 < tone_hz < sample_hz / 2:
        raise MeasureError("the tone must lie between 0 and half the sample rate")

    phase = 2 * math.pi * tone_hz / sample_hz * np.arange(len(samples))
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ np.array([a, b, offset])

    amplitude = math.hypot(a, b)
    noise_power = float(np.mean(residual**2))
    if noise_power <= 0:
        sndr_db = math.inf
    else:
        sndr_db = 10 * math.log10((amplitude**2 / 2) / noise_power)
    return {"amplitude": amplitude, "offset": float(offset), "phase": math.atan2(-b, a), "sndr_db": sndr_db}
