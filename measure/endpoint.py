"""Endpoint-fit linearity of a few DC levels against the ADC's ideal transfer."""

import numpy as np

from .figures import MeasureError

CODES = 1024


def ideal_code(vin, vref):
    # D VREF = 1.2 VIN - 0.1 VREF, with D = code / 1024
    return (1.2 * np.asarray(vin, dtype=float) - 0.1 * vref) / vref * CODES


def linearity(levels, codes, vref):
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.ndim != 1 or len(levels) < 3:
        raise MeasureError("an endpoint fit needs at least three levels, each with one code")
    if len(np.unique(levels)) != len(levels):
        raise MeasureError("each level must be converted once")

    order = np.argsort(levels)
    levels, codes = levels[order], codes[order]
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    line = codes[0] + slope * (levels - levels[0])
    deviation = codes - line

    ideal_slope = 1.2 / vref * CODES
    middle = 0.5 * vref
    offset = codes[0] + slope * (middle - levels[0]) - float(ideal_code(middle, vref))
    gain_error = (slope / ideal_slope - 1) * CODES
    return {
        "inl_lsb": float(np.max(np.abs(deviation))),
        "deviation_lsb": deviation,
        "offset_lsb": float(offset),
        "gain_error_lsb": float(gain_error),
    }
