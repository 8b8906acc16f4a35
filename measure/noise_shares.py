"""Shares of the LNA's input-referred noise by device group, from the schematic or the extraction."""

import os
import re
import sys
from pathlib import Path

from .figures import MeasureError, print_figure, to_number

MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
VECTOR = re.compile(r"^inoise_total\.m\.xlna_ecg\.(\S+)\.m(sky130_fd_pr__[np]fet_\w+)$")
SUPPLIES = {"vss", "vdd"}
GROUPS = ("pair", "sink", "mirror", "pseudo")


# NETLIST
def subcircuits(text):
    """Every subcircuit as (ports, element lines), with continuation lines joined."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if name is not None and found[name][1]:
                found[name][1][-1] += " " + line.strip()[1:]
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([port for port in words[2:] if "=" not in port], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line.split("$")[0])
    return found


def flatten(cells, name="lna", path=(), nets=None):
    """MOS devices under one instance: path -> (type, drain, gate, source, model).

    Nets inside a sub-instance are named as the layout names them: instance and net joined by
    an underscore, so the schematic's Xota/VBN1 and the extraction's xota_VBN1 agree.
    """
    if name not in cells:
        raise MeasureError(f"no subcircuit {name}")
    ports, lines = cells[name]
    nets = nets or {port: port for port in ports}
    prefix = "_".join(path)

    def net(local):
        if local in nets:
            return nets[local].lower()
        return f"{prefix}_{local}".lower() if prefix else local.lower()

    devices = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].upper().startswith("X"):
            continue
        instance = words[0].lower()
        target = words[-1].lower()
        if target in cells:
            inner_ports = cells[target][0]
            connections = words[1:-1]
            if len(connections) != len(inner_ports):
                raise MeasureError(f"{instance}: {len(connections)} nets for {len(inner_ports)} ports of {target}")
            inner = dict(zip(inner_ports, (net(word) for word in connections)))
            devices.update(flatten(cells, target, path + (instance,), inner))
        elif MOS.match(target):
            if len(words) != 6:
                raise MeasureError(f"{instance}: expected four terminals and a model")
            drain, gate, source = (net(word) for word in words[1:4])
            kind = MOS.match(target)[1]
            devices[".".join(path + (instance,))] = (kind, drain, gate, source, target)
    return devices


# GROUPS
def sink_devices(devices):
    """NMOS reached from the fold nodes and VBN1 through devices not biased from VBN2."""
    frontier = {"xota_fold_p", "xota_fold_n", "xota_vbn1"}
    seen = set()
    found = set()
    while frontier:
        node = frontier.pop()
        seen.add(node)
        for path, (kind, drain, gate, source, _) in devices.items():
            if kind != "n" or path in found or gate == "xota_vbn2" or node not in (drain, source):
                continue
            found.add(path)
            for other in (drain, source):
                if other not in seen and other not in SUPPLIES:
                    frontier.add(other)
    return found


def group_of(device, sinks, path):
    kind, drain, gate, source, model = device
    if gate in ("amp_n", "amp_p") and model.endswith("pfet_01v8_lvt"):
        return "pair"
    if gate.startswith("xpseudo_"):
        return "pseudo"
    if kind == "p" and (gate == "xota_mirror_in" or
                        (gate == "xota_vbp2" and {drain, source} & {"xota_mirror_1", "xota_mirror_2"})):
        return "mirror"
    if path in sinks:
        return "sink"
    return None


# NOISE
def device_noise(text):
    """Integrated input-referred noise of every LNA device, by lower-case path."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        match = VECTOR.match(name)
        if match:
            values[match[1].lower()] = to_number(value, f"noise line {number}")
    if not values:
        raise MeasureError("no LNA device noise in the noise listing")
    return values


def shares(devices, noise):
    missing = sorted(set(devices) - set(noise))
    if missing:
        raise MeasureError(f"no noise for {len(missing)} LNA devices, e.g. {missing[0]}")
    unknown = sorted(set(noise) - set(devices))
    if unknown:
        raise MeasureError(f"noise for {len(unknown)} devices not in the netlist, e.g. {unknown[0]}")
    sinks = sink_devices(devices)
    squares = dict.fromkeys(GROUPS, 0.0)
    counts = dict.fromkeys(GROUPS, 0)
    for path, device in devices.items():
        group = group_of(device, sinks, path)
        if group:
            squares[group] += noise[path] ** 2
            counts[group] += 1
    empty = [group for group in GROUPS if counts[group] == 0]
    if empty:
        raise MeasureError(f"no device found for {', '.join(empty)}")
    return {group: squares[group] ** 0.5 for group in GROUPS}, counts


def main(folder):
    folder = Path(folder)
    for name in ("cells.spice", "noise_devices.txt"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name} is missing")
    devices = flatten(subcircuits((folder / "cells.spice").read_text()))
    values, counts = shares(devices, device_noise((folder / "noise_devices.txt").read_text()))
    for group in GROUPS:
        print_figure(f"noise_{group}_uvrms", 1e6 * values[group])
    print("* devices in each share: " + ", ".join(f"{group} {counts[group]}" for group in GROUPS))


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (MeasureError, KeyError) as error:
        print(f"noise shares: {error}", file=sys.stderr)
        sys.exit(1)
