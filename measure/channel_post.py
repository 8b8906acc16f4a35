"""Channel bench figures: tone gain and SNDR from the codes, and the total power with the controller's share."""

import math
import os
import sys
from pathlib import Path

from . import logic_power, sinefit
from .figures import MeasureError, print_figure, read_pairs, read_table

CODES = 1024
ROUTED = Path("build/flow/results/sky130hd/sar_ctrl/base")
NETLIST = ROUTED / "6_final.v"
SPEF = ROUTED / "6_final.spef"
STIMULUS_KEYS = ("tone_v", "tone_hz", "sample_hz", "clk_hz", "vref", "skip", "count", "vdd_uw", "vref_uw")


def tone_figures(stimulus, codes):
    skip, count = int(stimulus["skip"]), int(stimulus["count"])
    if len(codes) < skip + count:
        raise MeasureError(f"{len(codes)} conversions, {skip + count} needed")

    # a fit over a fraction of a period would let the offset trade against the tone
    periods = count * stimulus["tone_hz"] / stimulus["sample_hz"]
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{count} conversions hold {periods:g} tone periods, a whole number is needed")
    judged = [code for _, code in codes[skip:skip + count]]
    result = sinefit.fit(judged, stimulus["tone_hz"], stimulus["sample_hz"])

    # one code is VREF / (1.2 * 1024) at the driver input
    amplitude_v = result["amplitude"] * stimulus["vref"] / (1.2 * CODES)
    return {
        "gain_db": 20 * math.log10(amplitude_v / stimulus["tone_v"]),
        "sndr_db": result["sndr_db"],
        "amplitude_mv": amplitude_v * 1e3,
        "code_mean": result["offset"],
    }


def power_figures(stimulus, logic_uw):
    return {
        "power_vdd_uw": stimulus["vdd_uw"],
        "power_vref_uw": stimulus["vref_uw"],
        "power_logic_uw": logic_uw,
        "power_uw": stimulus["vdd_uw"] + stimulus["vref_uw"] + logic_uw,
    }


def main(folder, root, corner):
    folder = Path(folder)
    stimulus = read_pairs(folder / "channel_stim.txt", STIMULUS_KEYS)
    codes = read_table(folder / "sar_codes.txt", 2)
    figures = tone_figures(stimulus, codes)

    report = logic_power.run(folder, Path(root) / NETLIST, Path(root) / SPEF, corner, 1e9 / stimulus["clk_hz"])
    logic_uw, _ = logic_power.parse_report(report)
    figures.update(power_figures(stimulus, logic_uw))

    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.getcwd(), os.environ["SIGNOFF_CORNER"])
    except (MeasureError, KeyError) as error:
        print(f"channel post: {error}", file=sys.stderr)
        sys.exit(1)
