"""Largest |Vgs|, |Vgd| and |Vds| over the LV and HV transistors of a cell, from a bench's raw files."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import raw

# terminal order d g s b of the kit's MOS subcircuits
TRANSISTORS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
KIT_FAMILY = re.compile(r"sg13_(lv|hv)_\w+")
GROUND = ("0", "gnd")
KINDS = ("lv", "hv")


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Worst:
    volts: float
    transistor: str
    across: str
    run: str
    time: float


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation line with nothing to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a netlist, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f".subckt {words[1] if len(words) > 1 else '?'} inside .subckt {current}")
            if len(words) < 2:
                raise StressError(f"unnamed .subckt: {line}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(f".ends without .subckt: {line}")
            current = None
        elif current is not None and words[0][0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise StressError(f"instance without nodes or model: {line}")
            found[current][1].append((words[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise StressError(f".subckt {current} has no .ends")
    return found


def instance_line(deck_text, cell):
    """(instance, nodes) of the deck's one instance of the cell."""
    found = []
    for line in logical_lines(deck_text.lower()):
        words = line.split()
        if words[0].startswith("x") and words[-1] == cell.lower():
            found.append((words[0], words[1:-1]))
    if len(found) != 1:
        raise StressError(f"the deck instantiates {cell} {len(found)} times, expected once")
    return found[0]


def transistors(netlist_text, cell, instance, nodes):
    """Every LV and HV transistor under the instance, with its nets as raw-file vector names."""
    circuits = subcircuits(netlist_text)
    cell = cell.lower()
    if cell not in circuits:
        raise StressError(f"the netlist has no .subckt {cell}")
    found = []

    def walk(name, path, nets, above):
        ports, elements = circuits[name]
        if len(ports) != len(nets):
            raise StressError(f"{path}: {name} has {len(ports)} ports, the instance gives {len(nets)} nodes")
        mapping = dict(zip(ports, nets))

        def net(node):
            if node in GROUND:
                return "0"
            return mapping.get(node, f"{path}.{node}")

        for element, element_nodes, model in elements:
            full = f"{path}.{element}"
            if model in circuits:
                if model in above:
                    raise StressError(f"{model} holds itself")
                walk(model, full, [net(node) for node in element_nodes], (*above, model))
            elif model in TRANSISTORS:
                if len(element_nodes) != 4:
                    raise StressError(f"{full}: {model} with {len(element_nodes)} nodes, expected d g s b")
                drain, gate, source = (net(node) for node in element_nodes[:3])
                found.append(Transistor(full, TRANSISTORS[model], drain, gate, source))
            elif KIT_FAMILY.fullmatch(model):
                raise StressError(f"{full}: {model} is no transistor whose terminals are known here")

    walk(cell, instance.lower(), [node.lower() for node in nodes], (cell,))
    return found


def voltage(vectors, net, run):
    if net == "0":
        return numpy.zeros_like(vectors["time"])
    name = f"v({net})"
    if name not in vectors:
        raise StressError(f"{run}: no vector {name}")
    return vectors[name]


def worst_in_run(devices, vectors, run):
    """{kind: Worst} of one run."""
    if "time" not in vectors:
        raise StressError(f"{run}: no time vector")
    time = vectors["time"]
    worst = {}
    for device in devices:
        drain, gate, source = (voltage(vectors, net, run) for net in (device.drain, device.gate, device.source))
        for across, values in (("vgs", gate - source), ("vgd", gate - drain), ("vds", drain - source)):
            index = int(numpy.argmax(numpy.abs(values)))
            volts = float(abs(values[index]))
            if device.kind not in worst or volts > worst[device.kind].volts:
                worst[device.kind] = Worst(volts, device.name, across, run, float(time[index]))
    return worst


def worst_over_runs(devices, runs):
    """{kind: Worst} over every run; runs is {name: vectors}."""
    if not runs:
        raise StressError("no runs to read")
    missing = [kind for kind in KINDS if not any(device.kind == kind for device in devices)]
    if missing:
        raise StressError(f"the cell has no {' or '.join(missing)} transistor")
    worst = {}
    for run, vectors in runs.items():
        for kind, found in worst_in_run(devices, vectors, run).items():
            if kind not in worst or found.volts > worst[kind].volts:
                worst[kind] = found
    return worst


def measure(folder, cell, deck, runs):
    folder = Path(folder)
    netlist = folder / "cells.spice"
    for path in (netlist, Path(deck)):
        if not path.is_file():
            raise StressError(f"no {path}")
    paths = sorted(folder.glob("*.raw"))
    if len(paths) != runs:
        raise StressError(f"{folder}: {len(paths)} raw files, the deck writes {runs}")
    instance, nodes = instance_line(Path(deck).read_text(), cell)
    devices = transistors(netlist.read_text(), cell, instance, nodes)
    try:
        vectors = {path.name: raw.read(path) for path in paths}
    except raw.RawError as error:
        raise StressError(str(error)) from None
    return worst_over_runs(devices, vectors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.stress")
    parser.add_argument("cell")
    parser.add_argument("--deck", required=True, help="the bench deck that instantiates the cell")
    parser.add_argument("--runs", type=int, required=True, help="raw files that the deck writes")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise StressError("no run folder: give --folder or set SIGNOFF_DIR")
        worst = measure(folder, args.cell, args.deck, args.runs)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for kind in KINDS:
        print(f"{kind}_stress_v = {worst[kind].volts:.6g}")
    for kind in KINDS:
        found = worst[kind]
        print(f"{kind} worst: {found.across} of {found.transistor} in {found.run} at {found.time:.4g} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
