"""Least distance between the diffusions of a leaf's nodes: python -m bridgepads.spacing CELL NODE NODE..."""
import argparse
import math
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db
from c4m.pdk.ihpsg13g2.pdkmaster import gds_layers, textgds_layers

from . import ROOT
from .gds import read as read_gds

# conductors from the contacts up, each followed by the cut that joins it to the next
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = STACK[::2]


class SpacingError(Exception):
    pass


@dataclass
class Node:
    name: str
    diffusion: db.Region = field(repr=False)
    reason: str = ""
    nearest: str = None
    distance: float = None


@dataclass
class Spacing:
    cell: str
    nodes: dict
    pairs: dict

    def between(self, first, second):
        key = (first, second) if (first, second) in self.pairs else (second, first)
        return self.pairs[key]


def _spec(name, table=gds_layers):
    try:
        return table[name]
    except KeyError:
        raise SpacingError(f"the kit's layer table has no {name}") from None


def _read(gds, cell):
    gds = Path(gds)
    layout = read_gds(gds, SpacingError)
    if not layout.has_cell(cell):
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise SpacingError(f"{gds} has no cell {cell} (top cells: {names})")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise SpacingError(f"cell {cell} in {gds} has no shapes")
    return layout, top


def _where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _nets(layout, top):
    """Flat netlist of the cell, with the labels attached to their metals"""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)

    def polygons(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*_spec(name))))

    activ, gatpoly, contact = polygons("Activ"), polygons("GatPoly"), polygons("Cont")
    diffusion = activ - gatpoly
    layers = {"diffusion": diffusion, "GatPoly": gatpoly, "Cont": contact}
    for name in STACK:
        layers[name] = polygons(name)
    for name, region in layers.items():
        extractor.register(region, name)
        extractor.connect(region)

    # GatPoly joins Metal1 through Cont only, never the diffusion under it
    extractor.connect(diffusion, contact)
    extractor.connect(gatpoly, contact)
    extractor.connect(contact, layers["Metal1"])
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])

    # only the top cell's own labels name nets, as in the LEF writer
    labels = {}
    for metal in METALS:
        texts = db.Texts(top.shapes(layout.layer(*_spec(f"{metal}.pin", textgds_layers))))
        extractor.register(texts, f"{metal}.text")
        extractor.connect(layers[metal], texts)
        labels[metal] = texts

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise SpacingError(f"no netlist for {top.name}")
    return extractor, circuit, layers, labels


def _label_nets(extractor, circuit, labels, dbu):
    """Map each label string to its nets, each with the label positions found on it."""
    named = {}
    attached = set()
    for net in circuit.each_net():
        for metal in METALS:
            texts = extractor.texts_of_net(net, extractor.layer_index(f"{metal}.text"), True)
            for text in texts.each():
                named.setdefault(text.string, {}).setdefault(net.cluster_id, (net, []))[1].append(
                    f"{metal} {_where(text.position(), dbu)}")
                attached.add((metal, text.string, text.position().x, text.position().y))

    stray = {}
    for metal, texts in labels.items():
        for text in texts.each():
            if (metal, text.string, text.position().x, text.position().y) not in attached:
                stray.setdefault(text.string, []).append(f"{metal} {_where(text.position(), dbu)}")
    return named, stray


def _least(first, second):
    """Least Euclidean distance in database units between two regions, 0 where they touch or overlap."""
    if not (first & second).is_empty():
        return 0.0
    edges = list(second.edges().each())
    best = math.inf
    for edge in first.edges().each():
        for other in edges:
            best = min(best, _edge_gap(edge, other))
            if best == 0:
                return 0.0
    return best


def _edge_gap(first, second):
    # crossing edges mean overlapping areas, which the caller has already ruled out
    return min(_point_gap(first.p1, second), _point_gap(first.p2, second),
               _point_gap(second.p1, first), _point_gap(second.p2, first))


def _point_gap(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    share = min(1.0, max(0.0, share))
    return math.hypot(point.x - (edge.p1.x + share * dx), point.y - (edge.p1.y + share * dy))


def measure(gds, cell, nodes):
    """Distances in um between the diffusions of every pair of nodes, and each node's nearest neighbour."""
    nodes = list(nodes)
    if len(nodes) < 2:
        raise SpacingError("give at least two nodes")
    repeated = sorted({name for name in nodes if nodes.count(name) > 1})
    if repeated:
        raise SpacingError(f"node {', '.join(repeated)} given more than once")

    layout, top = _read(gds, cell)
    dbu = layout.dbu
    extractor, circuit, layers, labels = _nets(layout, top)
    named, stray = _label_nets(extractor, circuit, labels, dbu)

    # labels
    problems = []
    nets = {}
    for name in nodes:
        found = named.get(name, {})
        if not found:
            if name in stray:
                problems.append(f"the label {name} lies off its metal at {', '.join(stray[name])}")
            else:
                problems.append(f"no label {name} in {cell}")
            continue
        if len(found) > 1:
            pieces = "; ".join(", ".join(places) for _, places in found.values())
            problems.append(f"the labels {name} sit on {len(found)} pieces that are not connected: {pieces}")
            continue
        if name in stray:
            problems.append(f"a label {name} lies off its metal at {', '.join(stray[name])}")
            continue
        nets[name] = next(iter(found.values()))[0]
    for name, net in nets.items():
        others = sorted(other for other, found in named.items() if other != name and net.cluster_id in found)
        if others:
            problems.append(f"the net of {name} also carries the label {', '.join(others)}")
    if problems:
        raise SpacingError("; ".join(problems))

    # diffusions
    found = {}
    for name in nodes:
        net = nets[name]
        diffusion = extractor.shapes_of_net(net, layers["diffusion"], True).merged()
        reason = ""
        if diffusion.is_empty():
            if not extractor.shapes_of_net(net, layers["GatPoly"], True).is_empty():
                reason = "no diffusion, the net reaches only gates"
            else:
                reason = "no diffusion, the net reaches neither Activ nor GatPoly"
        found[name] = Node(name, diffusion, reason)

    # pairs
    pairs = {}
    for first, second in combinations(nodes, 2):
        if found[first].reason or found[second].reason:
            pairs[(first, second)] = None
            continue
        distance = _least(found[first].diffusion, found[second].diffusion) * dbu
        pairs[(first, second)] = distance
        for node, other in ((first, second), (second, first)):
            if found[node].distance is None or distance < found[node].distance:
                found[node].nearest, found[node].distance = other, distance
    return Spacing(cell, found, pairs)


def report(result):
    width = max(len(name) for name in [*result.nodes, "node", "nearest"])
    lines = [f"{'pair':<{2 * width + 1}}  distance (um)"]
    for (first, second), distance in result.pairs.items():
        shown = "-" if distance is None else f"{distance:.3f}"
        lines.append(f"{first:<{width}} {second:<{width}}  {shown}")
    lines += ["", f"{'node':<{width}} {'nearest':<{width}}  distance (um)"]
    for node in result.nodes.values():
        if node.reason:
            lines.append(f"{node.name:<{width}} {node.reason}")
        elif node.nearest is None:
            lines.append(f"{node.name:<{width}} no other node has a diffusion")
        else:
            lines.append(f"{node.name:<{width}} {node.nearest:<{width}}  {node.distance:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.spacing",
                                     description="Least distance between the diffusions of a cell's nodes.")
    parser.add_argument("cell")
    parser.add_argument("nodes", nargs="+", metavar="node")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    args = parser.parse_args(argv)
    gds = Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{args.cell}.gds"
    try:
        result = measure(gds, args.cell, args.nodes)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
