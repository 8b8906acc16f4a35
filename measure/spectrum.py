"""SNDR of a coherently sampled tone from its spectrum, and the error left beside a fitted sine."""

import math

import numpy as np

from . import sinefit
from .figures import MeasureError


def coherent_bin(tone_hz, sample_hz, points):
    """FFT bin of a tone that holds a whole, odd number of periods in the record."""
    cycles = tone_hz * points / sample_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{tone_hz:g} Hz holds {cycles:g} periods in {points} points, not a whole number")
    if round(cycles) % 2 == 0 or not 0 < round(cycles) < points / 2:
        raise MeasureError(f"{round(cycles)} periods in {points} points: an odd number below half the record is needed")
    return int(round(cycles))


def sndr_db(codes, tone_bin):
    """Signal bin against every other bin but DC, with no window (the record must be coherent)."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise MeasureError("a spectrum needs at least 16 codes")
    if not 0 < tone_bin < len(codes) // 2:
        raise MeasureError(f"bin {tone_bin} lies outside the first Nyquist zone")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the spectrum holds no signal or no error")
    return 10 * math.log10(signal / rest)


def error_rms(codes, tone_hz, sample_hz):
    """Rms of what is left after a sine fit at the known frequency, in codes."""
    result = sinefit.fit(codes, tone_hz, sample_hz)
    return result["amplitude"] / math.sqrt(2) / 10 ** (result["sndr_db"] / 20)
