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

PIN_PURPOSE = 2
TEXT_PURPOSE = 25


class GdsError(Exception):
    pass


def generator(name):
    if name not in CELLS:
        raise GdsError(f"unknown cell {name!r} (known: {', '.join(CELLS)})")
    return importlib.import_module(f"bridgepads.cells.{name}")


def to_klayout(cell):
    layout = export2db(cell, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers, add_pin_label=True)
    top = layout.cell(cell.name)

    # subcells keep their shapes but lose their pins and labels, so only the top cell's ports are labelled
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (PIN_PURPOSE, TEXT_PURPOSE):
            for child in layout.each_cell():
                if child.cell_index() != top.cell_index():
                    child.shapes(index).clear()
    top.flatten(True)
    layout.cleanup()
    return layout, top


def write(name, out=None):
    module = generator(name)
    cell = module.build()
    layout, top = to_klayout(cell)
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
