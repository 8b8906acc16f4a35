"""Strict readers for the small text files that the benches leave in their run folder."""

import math
import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    pass


def read_pairs(path, required):
    """Read 'key value' lines; every required key must be there, once, with a finite number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'key value', got {line!r}")
        key, text = fields
        if key in values:
            raise MeasureError(f"{path}:{number}: {key} given twice")
        values[key] = to_number(text, f"{path}:{number}")
    missing = [key for key in required if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def read_table(path, columns, min_rows=1):
    """Read whitespace columns of numbers; every row must have exactly `columns` fields."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {line!r}")
        rows.append([to_number(text, f"{path}:{number}") for text in fields])
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return rows


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
