"""Copy of the lna subcircuit with its loop opened at the OTA output, for the Tian probe."""

import re

from .figures import MeasureError

CELL = "lna"
OTA = "lna_ota"
BROKEN = "lna_loop"
BREAK_NODE = "OTA_OUT"
OUTPUT = "OUT"

# The output cascodes are the only devices whose gates sit on the cascode bias nets and whose
# channel reaches OUT. In a flat extraction those nets keep the instance prefix (xota_VBN2).
CASCODE_GATE = re.compile(r"(^|[_./])vb[np]2$", re.IGNORECASE)
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if raw.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    name = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasureError(f"subcircuit {fields[1]} opens inside {name}")
            name = fields[1].lower()
            found[name] = {"ports": fields[2:], "body": []}
        elif keyword == ".ends":
            if name is None:
                raise MeasureError(".ends with no open subcircuit")
            name = None
        elif name is not None:
            found[name]["body"].append(fields)
    if name is not None:
        raise MeasureError(f"subcircuit {name} never ends")
    return found


def positional(fields):
    return [field for field in fields if "=" not in field]


def break_hierarchical(body, ota_ports):
    """Move the OTA instance's output pin from OUT to the break node."""
    output_pin = [port.upper() for port in ota_ports].index(OUTPUT)
    instances = [fields for fields in body
                 if fields[0][0] in "xX" and positional(fields)[-1].lower() == OTA]
    if len(instances) != 1:
        raise MeasureError(f"{len(instances)} instances of {OTA} in {CELL}, one expected")
    fields = instances[0]
    if fields[1 + output_pin].upper() != OUTPUT:
        raise MeasureError(f"{OTA} output pin is on {fields[1 + output_pin]}, not {OUTPUT}")
    fields[1 + output_pin] = BREAK_NODE


def break_flat(body):
    """Move the output cascodes' channel terminal on OUT to the break node."""
    moved = []
    for fields in body:
        nodes = positional(fields)
        if fields[0][0] not in "xXmM" or len(nodes) < 6 or not MOS_MODEL.match(nodes[5]):
            continue
        drain, gate, source = nodes[1], nodes[2], nodes[3]
        if not CASCODE_GATE.search(gate):
            continue
        for pin, node in ((1, drain), (3, source)):
            if node.upper() == OUTPUT:
                fields[pin] = BREAK_NODE
                moved.append(fields[0])
    if len(moved) != 2:
        raise MeasureError(f"{len(moved)} output cascodes on {OUTPUT} ({', '.join(moved) or 'none'}), two expected")


def broken_copy(text):
    """Return the text of subcircuit lna_loop: lna with OTA_OUT added after its own ports."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise MeasureError(f"no subcircuit {CELL} in the netlist")
    cell = cells[CELL]
    if OUTPUT not in [port.upper() for port in cell["ports"]]:
        raise MeasureError(f"{CELL} has no port {OUTPUT}")
    body = [list(fields) for fields in cell["body"]]
    if OTA in cells:
        break_hierarchical(body, cells[OTA]["ports"])
    else:
        break_flat(body)
    lines = [f".subckt {BROKEN} {' '.join(cell['ports'])} {BREAK_NODE}"]
    lines += [" ".join(fields) for fields in body]
    lines.append(f".ends {BROKEN}")
    return "\n".join(lines) + "\n"
