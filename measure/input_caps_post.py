"""Extracted capacitance of the LNA's two input nodes to VSS and to the opposite input, in fF."""

import os
import sys

from .coupling_post import extracted, value_of
from .figures import MeasureError, print_figure

PAIRS = {
    "amp_n_vss_ff": ("amp_n", "VSS"),
    "amp_n_inp_ff": ("amp_n", "INP"),
    "amp_p_vss_ff": ("amp_p", "VSS"),
    "amp_p_inn_ff": ("amp_p", "INN"),
}


def input_caps(lines):
    totals = dict.fromkeys(PAIRS, 0.0)
    found = dict.fromkeys(PAIRS, False)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        pair = set(words[1:3])
        for name, nets in PAIRS.items():
            if pair == set(nets):
                totals[name] += value_of(words[3], f"line {number}") * 1e15
                found[name] = True
    missing = [name for name in PAIRS if not found[name]]
    if missing:
        raise MeasureError(f"no extracted capacitance for {', '.join(missing)}")
    return totals


def main(folder):
    lines = extracted(folder, "lna", "input node capacitances")
    if lines is None:
        return
    for name, value in input_caps(lines).items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        print(f"input caps post: {error}", file=sys.stderr)
        sys.exit(1)
