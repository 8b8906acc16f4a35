"""Carry errors of the cdac's major bits from model_cdac's shares, and each bit line's extracted coupling."""

import os
import sys
from pathlib import Path

from .coupling_post import MIM, extracted, value_of
from .figures import MeasureError, print_figure
from .model_bench import BLOCK_RUNS, TOP_UNITS, read_block_log

CARRY_BITS = (9, 8, 7, 6, 5)
PLATES = [f"BOT{bit}" for bit in range(9, -1, -1)] + ["BOTHI", "BOTLO"]


def read_shares(text, where):
    deck, required, tagged = BLOCK_RUNS["cdac"]
    return read_block_log(text, required, tagged, where)


def carry_errors(shares):
    """Weight of bit k less the lower bits and one unit for the dummy, in mean units (LSB).

    The dummy shares its bottom plate with the low range capacitor, so its own share cannot be
    driven apart; it is taken as the array's mean unit.
    """
    unit = shares["share_sampled"] / TOP_UNITS
    if unit <= 0:
        raise MeasureError("the sampled share is not positive")
    errors = {}
    for bit in CARRY_BITS:
        lower = sum(shares[f"share_b{low}"] for low in range(bit))
        errors[bit] = (shares[f"share_b{bit}"] - lower - unit) / unit
    return errors


def line_coupling(lines):
    """Parasitic capacitance from each bottom-plate net to TOP and TOP_REF, and its unit count."""
    coupling = {plate: {"TOP": 0.0, "TOP_REF": 0.0} for plate in PLATES}
    units = dict.fromkeys(PLATES, 0)
    for number, line in enumerate(lines, 1):
        words = line.split()
        name = words[0].upper()
        # the extraction gives inner nets in lower case
        nets = [word.upper() for word in words[1:3]]
        if name.startswith("C") and len(words) >= 4:
            for plate in PLATES:
                for top in ("TOP", "TOP_REF"):
                    if set(nets) == {plate, top}:
                        coupling[plate][top] += value_of(words[3], f"line {number}")
        elif name.startswith("X") and MIM in words and nets[0] == "TOP" and nets[1] in units:
            units[nets[1]] += 1
    missing = [plate for plate in PLATES if units[plate] == 0]
    if missing:
        raise MeasureError(f"no extracted units on {', '.join(missing)}")
    return coupling, units


def main(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    errors = carry_errors(read_shares(log.read_text(), str(log)))
    for bit, error in errors.items():
        print_figure(f"carry_b{bit}_lsb", error)
    print_figure("carry_error_lsb", max(abs(error) for error in errors.values()))

    lines = extracted(folder, "cdac", "bit line coupling")
    if lines is None:
        return
    coupling, units = line_coupling(lines)
    for plate in PLATES:
        name = plate.lower()
        print_figure(f"{name}_top_ff", coupling[plate]["TOP"] * 1e15)
        print_figure(f"{name}_top_per_unit_af", coupling[plate]["TOP"] / units[plate] * 1e18)
        print_figure(f"{name}_top_ref_ff", coupling[plate]["TOP_REF"] * 1e15)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        print(f"cdac carry: {error}", file=sys.stderr)
        sys.exit(1)
