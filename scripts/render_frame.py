"""Write the empty pad frame to build/gds/frame_empty.gds and draw doc/images/pad_template.png."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from bridgepads import ROOT, frame, template

GDS = ROOT / "build" / "gds" / "frame_empty.gds"
PNG = ROOT / "doc" / "images" / "pad_template.png"
PIXELS_PER_UM = 8
MARGIN = 4.0
ZONE_LAYER = db.LayerInfo(1000, 0, "zones")
ZONE_COLOUR = 0x2040c0


def layer_properties():
    if "PDK_ROOT" not in os.environ:
        sys.exit("render_frame: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not kit.is_file():
        sys.exit(f"render_frame: no layer properties at {kit}")
    return kit


def outline_zones(view):
    # The zones exist only in the picture, so they go on a scratch layer of the view and never into the GDS
    cellview = view.cellview(0)
    layout = cellview.layout()
    index = layout.layer(ZONE_LAYER)
    shapes = cellview.cell.shapes(index)
    for zone in template.FRAME.zones:
        shapes.insert(db.DBox(0.4, zone.bottom + 0.2, template.FRAME.width - 0.4, zone.top - 0.2))
        shapes.insert(db.DText(f"{zone.name} zone", db.DTrans(1.5, zone.top - 3.0)))

    view.add_missing_layers()
    for node in view.each_layer():
        if node.source_layer == ZONE_LAYER.layer and node.source_datatype == ZONE_LAYER.datatype:
            node.frame_color = ZONE_COLOUR
            node.fill_color = ZONE_COLOUR
            node.dither_pattern = 1
            node.width = 2
            node.line_style = 2


def main():
    GDS.parent.mkdir(parents=True, exist_ok=True)
    PNG.parent.mkdir(parents=True, exist_ok=True)
    frame.empty().write(str(GDS))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.set_config("text-color", "#000000")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    outline_zones(view)

    box = db.DBox(-MARGIN, -MARGIN, template.FRAME.width + MARGIN, template.FRAME.height + MARGIN)
    view.save_image_with_options(
        str(PNG), round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM),
        0, 2, 0.0, box, False,
    )
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
