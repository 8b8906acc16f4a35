"""Extracted coupling from OUT to the inverting input node amp_n of the LNA, in fF."""

import os
import sys
from pathlib import Path

from .figures import MeasureError, print_figure, to_number

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MIM = "sky130_fd_pr__cap_mim_m3_1"


def value_of(text, where):
    suffix = text[-1].lower()
    if suffix in SCALE:
        return to_number(text[:-1], where) * SCALE[suffix]
    return to_number(text, where)


def subcircuit(text, name):
    """The lines of one subcircuit, with continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif inside:
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {name}")


def coupling(lines, out="OUT", node="amp_n", source="INN"):
    """Parasitic capacitance from out to node, less the plate overlap of one unit.

    The extraction puts the overlap of metal 4 over metal 3 across every MIM unit. C1's units
    carry the same share as C2's, so it leaves the ratio alone. That share per unit is read
    from the C1 side (node to source) and taken off the total from out to node.
    """
    total = 0.0
    c1_parasitic = 0.0
    c1_units = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        name = words[0].upper()
        pair = set(words[1:3])
        if name.startswith("C") and len(words) >= 4:
            value = value_of(words[3], f"line {number}")
            if pair == {out, node}:
                total += value
            elif pair == {node, source}:
                c1_parasitic += value
        elif name.startswith("X") and MIM in words and words[1:3] == [node, source]:
            c1_units += 1
    if c1_units == 0 or c1_parasitic <= 0.0:
        raise MeasureError(f"no extracted C1 units between {node} and {source}")
    overlap = c1_parasitic / c1_units
    return {"out_inn_total_ff": total * 1e15, "unit_overlap_ff": overlap * 1e15,
            "coupling_out_inn_ff": abs(total - overlap) * 1e15}


def extracted(folder, cell, what):
    """The extracted subcircuit of cell from the run's cells.spice, or None where it is a schematic."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    if f"* {cell}, extracted by Magic" not in text:
        print(f"* {what} not measured: {cell} is simulated from its schematic")
        return None
    return subcircuit(text, cell)


def main(folder):
    lines = extracted(folder, "lna", "coupling")
    if lines is None:
        return
    for name, value in coupling(lines).items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        print(f"coupling post: {error}", file=sys.stderr)
        sys.exit(1)
