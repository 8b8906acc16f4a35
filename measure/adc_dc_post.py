"""ADC static figures from the sixteen converted DC levels, for each clock rate of the run."""

import os
import sys
from pathlib import Path

from . import endpoint
from .figures import MeasureError, print_figure, read_table

LEVELS = 16
LARGE_STEP_V = 0.5


def figures(rows, vref):
    rates = sorted({clk for clk, _, _ in rows})
    if not rates:
        raise MeasureError("no conversion was judged")
    results = {}
    for clk in rates:
        levels = [vin for rate, vin, _ in rows if rate == clk]
        codes = [code for rate, _, code in rows if rate == clk]
        if len(levels) != LEVELS:
            raise MeasureError(f"{len(levels)} levels at {clk:g} Hz, {LEVELS} expected")
        results[clk] = endpoint.linearity(levels, codes, vref)
    return results


def large_steps(rows, clk):
    """Each step of LARGE_STEP_V or more in the order the levels were applied at one rate.

    The rows of a rate are written in the order of the sequence, and the level before the first
    is the last of the same sequence, which the other rate (or the operating point) ends on.
    """
    levels = [vin for rate, vin, _ in rows if rate == clk]
    before = levels[-1:] + levels[:-1]
    return {(b, v) for b, v in zip(before, levels) if abs(v - b) >= LARGE_STEP_V}


def first_error(rows, first_rows):
    """Worst code difference between the first conversion after a large step and the settled one."""
    settled = {(clk, vin): code for clk, vin, code in rows}
    clocks = {clk for clk, _, _, _ in first_rows}
    if len(clocks) != 1:
        raise MeasureError(f"first conversions at {len(clocks)} clock rates, one expected")
    clk = clocks.pop()
    steps = large_steps(rows, clk)
    if not steps:
        raise MeasureError(f"no step of {LARGE_STEP_V:g} V or more at {clk:g} Hz")
    found = {(before, vin) for _, before, vin, _ in first_rows}
    missing = sorted(steps - found)
    if missing:
        before, vin = missing[0]
        raise MeasureError(f"no first conversion after the step from {before:g} V to {vin:g} V")
    worst = None
    for _, before, vin, code in first_rows:
        if abs(vin - before) < LARGE_STEP_V:
            continue
        if (clk, vin) not in settled:
            raise MeasureError(f"no settled code at {vin:g} V, {clk:g} Hz")
        error = abs(code - settled[(clk, vin)])
        worst = error if worst is None else max(worst, error)
    return float(worst)


def main(folder, vref):
    rows = read_table(Path(folder) / "adc_dc.txt", 3, min_rows=LEVELS)
    first_rows = read_table(Path(folder) / "adc_first.txt", 4)
    results = figures(rows, vref)
    for clk, result in results.items():
        print_figure("inl_lsb", result["inl_lsb"])
        print_figure(f"inl_{int(clk / 1000)}k_lsb", result["inl_lsb"])
    for result in results.values():
        print_figure("offset_lsb", result["offset_lsb"])
        print_figure("gain_error_lsb", result["gain_error_lsb"])
    print_figure("first_error_lsb", first_error(rows, first_rows))


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VREF"]))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"adc_dc post: {error}", file=sys.stderr)
        sys.exit(1)
