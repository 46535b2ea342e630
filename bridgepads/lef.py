"""LEF 5.8 abstract of a bridgepads cell, from its GDS and the pad template."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
from c4m.pdk.ihpsg13g2.pdkmaster import gds_layers, textgds_layers

from . import ROOT, template
from .gds import read as read_gds
from .ports import PortError, lef_table, table as port_table

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG")
KINDS = ("leaf", "pad")


class LefError(Exception):
    pass


def layer_map():
    found = {}
    for metal in METALS:
        try:
            found[metal] = (gds_layers[metal], gds_layers[f"{metal}.pin"], textgds_layers[f"{metal}.pin"])
        except KeyError as missing:
            raise LefError(f"the kit's layer table has no {missing}") from None
    return found, gds_layers["prBoundary"]


def cell_table(cell):
    try:
        table = port_table(cell)
    except PortError as error:
        raise LefError(str(error)) from None
    module = sys.modules[f"bridgepads.cells.{cell}"]
    if not hasattr(module, "KIND"):
        raise LefError(f"bridgepads.cells.{cell} defines no KIND")
    return lef_table(table), module.KIND


def _check_table(ports, kind):
    if kind not in KINDS:
        raise LefError(f"KIND {kind!r} is none of {', '.join(KINDS)}")
    if not isinstance(ports, dict) or not ports:
        raise LefError("PORTS is no table of ports")
    for port, entry in ports.items():
        if not (isinstance(entry, tuple) and len(entry) == 2 and entry[0] in DIRECTIONS and entry[1] in USES):
            raise LefError(f"port {port}: {entry!r} is no (direction, use) pair")


def _read(gds, cell):
    layout = read_gds(gds, LefError)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise LefError(f"{gds} needs exactly one top cell, it has {len(tops)} ({names})")
    top = tops[0]
    if top.name != cell:
        raise LefError(f"{gds}: the top cell is {top.name}, not {cell}")
    return layout, top


def _region(layout, cell, spec, deep):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
    return db.Region(shapes)


def _labels(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each(db.Shapes.STexts)]


def _um(value, dbu):
    micron = value * dbu
    if abs(micron * 1000 - round(micron * 1000)) > 1e-6:
        raise LefError(f"coordinate {micron} um is off the 0.001 um grid")
    return f"{round(micron * 1000) / 1000:.3f}"


def _shapes(region, dbu):
    pieces = []
    for polygon in region.merged().each():
        if polygon.holes():
            pieces += [db.Polygon(part) for part in polygon.decompose_trapezoids()]
        else:
            pieces.append(polygon)

    lines = []
    for polygon in pieces:
        if polygon.is_box():
            box = polygon.bbox()
            key = (box.bottom, box.left, box.top, box.right)
            lines.append((key, "RECT " + " ".join(_um(v, dbu) for v in (box.left, box.bottom, box.right, box.top))))
        else:
            points = list(polygon.each_point_hull())
            key = (polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().top, polygon.bbox().right)
            text = " ".join(f"{_um(p.x, dbu)} {_um(p.y, dbu)}" for p in points)
            lines.append((key, f"POLYGON {text}"))
    return [line for _, line in sorted(lines)]


def _where(box, dbu):
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)})"


def abstract(cell, gds, ports, kind, command):
    _check_table(ports, kind)
    metals, boundary_spec = layer_map()
    layout, top = _read(gds, cell)
    dbu = layout.dbu

    boundary = _region(layout, top, boundary_spec, deep=False)
    if boundary.is_empty():
        raise LefError(f"{gds}: {cell} has no prBoundary ({boundary_spec[0]}/{boundary_spec[1]}) box")
    if boundary.count() != 1 or not next(boundary.each()).is_box():
        raise LefError(f"{gds}: the prBoundary of {cell} is not one box")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: the prBoundary starts at {_where(box, dbu)}, not at the origin")
    width, height = _um(box.width(), dbu), _um(box.height(), dbu)
    if kind == "pad" and (template.nm(float(width)), template.nm(float(height))) != (
            template.nm(template.FRAME.width), template.nm(template.FRAME.height)):
        raise LefError(f"{gds}: a pad is {template.FRAME.width:g} by {template.FRAME.height:g} um, "
                       f"{cell} is {width} by {height}")

    # pins
    pins = {port: {} for port in ports}
    covered = {}
    for metal, (drawn, pin_spec, text_spec) in metals.items():
        shapes = _region(layout, top, pin_spec, deep=False).merged()
        bare = shapes - _region(layout, top, drawn, deep=True)
        if not bare.is_empty():
            raise LefError(f"the {metal} pin shape at {_where(bare.bbox(), dbu)} has no {metal} under it")
        labels = _labels(layout, top, text_spec)
        carried = [set() for _ in range(shapes.count())]
        polygons = list(shapes.each())
        for text, point in labels:
            hits = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
            # labels of inner nets lie off the pin shapes and name no port
            if text not in ports and not hits:
                continue
            if text not in ports:
                raise LefError(f"the label {text} on {metal} at {_where(db.Box(point, point), dbu)} names no port")
            if not hits:
                raise LefError(f"the label {text} on {metal} at {_where(db.Box(point, point), dbu)} has no pin shape under it")
            for i in hits:
                carried[i].add(text)
        for polygon, names in zip(polygons, carried):
            if len(names) > 1:
                raise LefError(f"the {metal} pin shape at {_where(polygon.bbox(), dbu)} carries {' and '.join(sorted(names))}")
            if not names:
                raise LefError(f"the {metal} pin shape at {_where(polygon.bbox(), dbu)} carries no label")
            pins[names.pop()].setdefault(metal, db.Region()).insert(polygon)
        covered[metal] = shapes

    missing = [port for port, found in pins.items() if not found]
    if missing:
        raise LefError(f"port {', '.join(missing)} has no pin shape with its label in {gds}")

    # text
    lines = [
        f"# Made by: {command}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS PAD ;" if kind == "pad" else "  CLASS BLOCK ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {cell} 0.000 0.000 ;",
        f"  SIZE {width} BY {height} ;",
    ]
    if kind == "pad":
        lines += [f"  SYMMETRY {' '.join(template.FRAME.symmetry)} ;", f"  SITE {template.FRAME.site} ;"]

    for port, (direction, use) in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {shape} ;" for shape in _shapes(pins[port][metal], dbu)]
        lines += ["    END", f"  END {port}"]

    obstructions = []
    for metal, (drawn, _, _) in metals.items():
        rest = _region(layout, top, drawn, deep=True) - covered[metal]
        if not rest.is_empty():
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += [f"      {shape} ;" for shape in _shapes(rest, dbu)]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(f".{out.name}.{os.getpid()}.part")
    try:
        part.write_text(text)
        os.replace(part, out)
    except BaseException:
        part.unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.lef", description="Write the LEF abstract of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--out", help="default build/lef/CELL.lef")
    args = parser.parse_args(argv)

    # The output path stays out of the first line, so the committed copy equals the rebuilt one
    default = ROOT / "build" / "gds" / f"{args.cell}.gds"
    gds = Path(args.gds) if args.gds else default
    command = f"python -m bridgepads.lef {args.cell}"
    if gds.resolve() != default.resolve():
        command += f" --gds {args.gds}"
    out = Path(args.out) if args.out else ROOT / "build" / "lef" / f"{args.cell}.lef"

    try:
        ports, kind = cell_table(args.cell)
        text = abstract(args.cell, gds, ports, kind, command)
        write(text, out)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
