"""ADC static figures from the sixteen converted DC levels, for each clock rate of the run."""

import os
import sys
from pathlib import Path

from . import endpoint
from .figures import MeasureError, print_figure, read_table

LEVELS = 16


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


def main(folder, vref):
    rows = read_table(Path(folder) / "adc_dc.txt", 3, min_rows=LEVELS)
    results = figures(rows, vref)
    for clk, result in results.items():
        print_figure("inl_lsb", result["inl_lsb"])
        print_figure(f"inl_{int(clk / 1000)}k_lsb", result["inl_lsb"])
    for result in results.values():
        print_figure("offset_lsb", result["offset_lsb"])
        print_figure("gain_error_lsb", result["gain_error_lsb"])


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VREF"]))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"adc_dc post: {error}", file=sys.stderr)
        sys.exit(1)
