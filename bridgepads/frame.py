"""Pad frame shapes drawn from the template, alone or into a pad's own layout."""
import klayout.db as db
from c4m.pdk.ihpsg13g2 import pdkmaster as kit
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as geo

from . import template

NAME = "bp_frame"
NETS = (*template.SUPPLIES, template.FRAME.stub.name, *template.KIT_PIN_LEFT)
STUB_VIAS = ("Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ARRAY_VIAS = ("Via2", "Via3", "Via4")


def _rect(left, bottom, right, top):
    return geo.Rect(left=left, bottom=bottom, right=right, top=top)


def _pin(layout, layer, net, rect):
    metal = kit.tech.primitives[layer]
    layout.add_shape(layer=metal, net=net, shape=rect)
    layout.add_shape(layer=metal.pin, net=net, shape=rect)


def draw(layout, nets, pins=None, frame=template.FRAME):
    prims = kit.tech.primitives
    chosen = [pin for pin in frame.pins if pins is None or pin.name in pins]

    layout.add_shape(layer=prims["prBoundary"], net=None, shape=_rect(0.0, 0.0, frame.width, frame.height))

    # ring bands
    for band in frame.bands:
        _pin(layout, band.layer, nets[band.net], _rect(band.left, band.bottom, band.right, band.top))

    # TopVia2 straps, sized from the TopMetal2 band so the TopMetal1 band encloses them
    for band in template.bands("TopMetal2", frame):
        strap = _rect(band.left, band.bottom, band.right, band.top)
        layout.add_primitive(
            prims["TopVia2"], portnets={"conn": nets[band.net]}, origin=strap.center,
            top_width=strap.width, top_height=strap.height,
        )

    # pad stub
    stub = frame.stub
    area = _rect(stub.left, stub.bottom, stub.right, stub.top)
    for layer in stub.layers:
        _pin(layout, layer, nets[stub.name], area)
    for via in STUB_VIAS:
        spacing = {"space": template.VIA_ARRAY_SPACE} if via in ARRAY_VIAS else {}
        layout.add_primitive(
            prims[via], portnets={"conn": nets[stub.name]}, origin=area.center,
            top_width=area.width, top_height=area.height, **spacing,
        )

    # core-side pins
    for pin in chosen:
        _pin(layout, pin.layer, nets[pin.name], _rect(pin.left, pin.bottom, pin.right, pin.top))
    return layout


def empty(frame=template.FRAME):
    circuit = kit.cktfab.new_circuit(name=NAME)
    for name in NETS:
        circuit.new_net(name=name, external=True)
    layout = draw(kit.layoutfab.new_layout(), circuit.nets, frame=frame)
    return export2db(
        layout, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
        cell_name=NAME, add_pin_label=True, merge=True,
    )


def keepout_problems(layout, top, frame=template.FRAME):
    """Shapes of a drawn pad that break the frame's keep-outs, one line each.

    Device layers and lower metals keep their distance from the side edges, and within the top and
    bottom keep-out only the core-side pins and the pad stub may lie.
    """
    found = []
    dbu = layout.dbu
    width, height = round(frame.width / dbu), round(frame.height / dbu)

    def region(name):
        index = layout.find_layer(*kit.gds_layers[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    for keepout in frame.side_keepouts:
        gap = round(keepout.distance / dbu)
        sides = db.Region(db.Box(-gap, -gap, gap, height + gap)) + db.Region(db.Box(width - gap, -gap, width + gap, height + gap))
        for name in keepout.layers:
            inside = region(name) & sides
            for box in (polygon.bbox() for polygon in inside.each()):
                found.append(f"{name} at x {box.left * dbu:.3f} to {box.right * dbu:.3f}, y {box.bottom * dbu:.3f}: "
                             f"within {keepout.distance:g} um of a side edge")

    edge = round(frame.edge_keepout / dbu)
    bands = db.Region(db.Box(-edge, -edge, width + edge, edge)) + db.Region(db.Box(-edge, height - edge, width + edge, height + edge))
    allowed = db.Region()
    stub = frame.stub
    allowed.insert(db.Box(round(stub.left / dbu), round(stub.bottom / dbu), round(stub.right / dbu), round(stub.top / dbu)))
    for pin in frame.pins:
        allowed.insert(db.Box(round(pin.left / dbu), round(pin.bottom / dbu), round(pin.right / dbu), round(pin.top / dbu)))
    for name in sorted(kit.gds_layers):
        if name == "prBoundary" or not isinstance(kit.gds_layers[name], tuple):
            continue
        stray = (region(name) & bands) - allowed
        for box in (polygon.bbox() for polygon in stray.each()):
            found.append(f"{name} at x {box.left * dbu:.3f}, y {box.bottom * dbu:.3f} to {box.top * dbu:.3f}: "
                         f"within {frame.edge_keepout:g} um of the top or bottom edge")
    return found
