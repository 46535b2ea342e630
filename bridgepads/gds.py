"""Write a cell's GDS: python -m bridgepads.gds CELL [--out PATH]."""
import argparse
import importlib
import os
import sys
from pathlib import Path

import klayout.db as db
from c4m.pdk import ihpsg13g2 as kit
from pdkmaster.io.klayout import export2db

from . import CELLS, ROOT
from .ports import table as port_table

DRAWN_PURPOSE = 0
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class GdsError(Exception):
    pass


def read(path, error):
    """Load a GDS file, raising error when it is missing, empty or not readable as a layout."""
    if not Path(path).is_file():
        raise error(f"no GDS at {path}")
    if Path(path).stat().st_size == 0:
        raise error(f"{path} is empty")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as failure:
        raise error(f"cannot read {path}: {str(failure).splitlines()[0]}") from None
    return layout


def generator(name):
    if name not in CELLS:
        raise GdsError(f"unknown cell {name!r} (known: {', '.join(CELLS)})")
    return importlib.import_module(f"bridgepads.cells.{name}")


def drop_texts(shapes):
    for shape in list(shapes.each(db.Shapes.STexts)):
        shapes.erase(shape)


def to_klayout(cell, ports=(), extra=None):
    """The cell in a KLayout layout, flattened; extra(layout, top) adds the shapes that PDKMaster cannot draw."""
    layout = export2db(cell, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
                       add_pin_label=True, add_metalwire_label=True)
    top = layout.cell(cell.name)

    # subcells keep their shapes but lose their pins, labels and outlines, so only the top cell's ports
    # are labelled and the top cell's outline is the only one
    boundary = kit.gds_layers["prBoundary"]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == tuple(boundary):
            for child in layout.each_cell():
                if child.cell_index() != top.cell_index():
                    child.shapes(index).clear()
            continue
        if info.datatype in (PIN_PURPOSE, TEXT_PURPOSE, DRAWN_PURPOSE):
            for child in layout.each_cell():
                if child.cell_index() != top.cell_index():
                    if info.datatype == DRAWN_PURPOSE:
                        drop_texts(child.shapes(index))
                    else:
                        child.shapes(index).clear()

    # Internal nets get one text label per metal on the metal's text purpose, for net tracing and
    # LVS. Port nets keep only their pin labels, so that a label off a pin shape names no port.
    for metal in METALS:
        drawn = layout.find_layer(*kit.gds_layers[metal])
        if drawn is None:
            continue
        texts = [shape.text for shape in top.shapes(drawn).each(db.Shapes.STexts)]
        drop_texts(top.shapes(drawn))
        text_layer = layout.layer(*kit.textgds_layers[f"{metal}.pin"])
        placed = set()
        for text in texts:
            if text.string in ports or text.string in placed:
                continue
            placed.add(text.string)
            top.shapes(text_layer).insert(text)

    if extra is not None:
        extra(layout, top)
    top.flatten(True)
    layout.cleanup()
    return layout, top


def write(name, out=None):
    module = generator(name)
    cell = module.build()
    layout, top = to_klayout(cell, {port.name for port in port_table(name)}, getattr(module, "klayout_shapes", None))
    if top.name != name:
        raise GdsError(f"generator for {name} made a top cell named {top.name}")

    out = Path(out) if out else ROOT / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".gds.part")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(partial), options)
    os.replace(partial, out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", help="output path, for a single cell")
    args = parser.parse_args(argv)
    if args.out and len(args.cells) > 1:
        parser.error("--out takes a single cell")
    try:
        for name in args.cells:
            print(write(name, args.out))
    except GdsError as error:
        print(f"gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
