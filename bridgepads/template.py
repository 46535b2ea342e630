"""Pad frame shared by every pad, the ring cells and the LEF writer."""
from dataclasses import dataclass
from typing import NamedTuple

# outline
PAD_WIDTH = 80.0
PAD_HEIGHT = 180.0
PAD_SITE = "sg13g2_ioSite"
CORNER_SIZE = 180.0
CORNER_SITE = "sg13g2_cornerSite"
SYMMETRY = ("X", "Y", "R90")

# requirements of the frame
SIDE_KEEPOUT_DEVICE = 2.5
SIDE_KEEPOUT_METAL = 1.0
EDGE_KEEPOUT = 1.0
WELL_SPACING = 5.0
DEVICE_LAYERS = ("NWell", "Activ", "GatPoly", "ThickGateOx")
LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
RING_METALS = ("TopMetal1", "TopMetal2")
SUPPLIES = ("vss", "vddio", "vdd")

# kit footprint
KIT_PIN_LAYER = "Metal2"
KIT_PIN_WIDTH = 0.29
KIT_PIN_LEFT = {"c2p": 18.33, "c2p_en": 21.38, "p2c": 59.83}
KIT_STUB = (5.0, 0.0, 75.0, 3.0)
STUB_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CORE_PIN_LENGTH = 2.0


class KitRules(NamedTuple):
    tm1_width: float = 1.64  # TM1.a
    tm1_space: float = 1.64  # TM1.b
    tm2_width: float = 2.00  # TM2.a
    tm2_space: float = 2.00  # TM2.b
    nwell_overhang: float = 0.62  # kit pads and fillers, past their side edges
    nwell_space: float = 1.8  # NW.b1, NWell of different nets


KIT = KitRules()

# PDKMaster's rules lack V2.b1 to V4.b1, so via arrays wider than 3 by 3 take this space
VIA_ARRAY_SPACE = 0.29


@dataclass(frozen=True)
class Band:
    net: str
    layer: str
    bottom: float
    top: float
    left: float = 0.0
    right: float = PAD_WIDTH


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    left: float
    width: float
    bottom: float
    top: float

    @property
    def right(self):
        return self.left + self.width


@dataclass(frozen=True)
class Stub:
    name: str
    layers: tuple
    left: float
    bottom: float
    right: float
    top: float


@dataclass(frozen=True)
class KeepOut:
    layers: tuple
    distance: float


@dataclass(frozen=True)
class Zone:
    name: str
    bottom: float
    top: float
    well: str
    contents: str


@dataclass(frozen=True)
class Frame:
    width: float
    height: float
    site: str
    symmetry: tuple
    corner: float
    corner_site: str
    bands: tuple
    pins: tuple
    stub: Stub
    side_keepouts: tuple
    edge_keepout: float
    zones: tuple
    well_spacing: float


def _bands():
    rows = (
        ("vss", (7.0, 32.5), (8.5, 31.0)),
        ("vss", (34.5, 60.0), (36.0, 58.5)),
        ("vddio", (66.0, 91.5), (67.5, 90.0)),
        ("vddio", (93.5, 119.0), (95.0, 117.5)),
        ("vss", (126.0, 134.0), (127.5, 132.5)),
        ("vdd", (140.0, 158.0), (141.5, 156.5)),
        ("vss", (160.0, 178.0), (161.5, 176.5)),
    )
    return tuple(
        Band(net, layer, *span)
        for net, *spans in rows
        for layer, span in zip(RING_METALS, spans)
    )


FRAME = Frame(
    width=PAD_WIDTH,
    height=PAD_HEIGHT,
    site=PAD_SITE,
    symmetry=SYMMETRY,
    corner=CORNER_SIZE,
    corner_site=CORNER_SITE,
    bands=_bands(),
    pins=tuple(
        Pin(name, KIT_PIN_LAYER, left, KIT_PIN_WIDTH, PAD_HEIGHT - CORE_PIN_LENGTH, PAD_HEIGHT)
        for name, left in KIT_PIN_LEFT.items()
    ),
    stub=Stub("pad", STUB_LAYERS, *KIT_STUB),
    side_keepouts=(
        KeepOut(DEVICE_LAYERS, SIDE_KEEPOUT_DEVICE),
        KeepOut(LOWER_METALS, SIDE_KEEPOUT_METAL),
    ),
    edge_keepout=EDGE_KEEPOUT,
    zones=(
        Zone("driver", 3.0, 122.0, "vddio", "output NMOS and N diode in the substrate, output PMOS and P diode in the driver NWell"),
        Zone("hv_logic", 122.0, 146.0, "vddio", "level shifters, non-overlap, Schmitt trigger, P-gate driver"),
        Zone("lv_logic", 151.0, 177.0, "vdd", "flexcell rows, HV level-down inverters"),
    ),
    well_spacing=WELL_SPACING,
)


def nm(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{value!r} is no length in um")
    return round(value * 1000)


def _band_problems(frame, rules):
    found = []
    width, height, edge = nm(frame.width), nm(frame.height), nm(frame.edge_keepout)
    limits = {
        "TopMetal1": (nm(rules.tm1_width), nm(rules.tm1_space), "TM1"),
        "TopMetal2": (nm(rules.tm2_width), nm(rules.tm2_space), "TM2"),
    }

    for band in frame.bands:
        where = f"{band.net} band on {band.layer} at y {band.bottom:g} to {band.top:g}"
        if band.layer not in limits:
            found.append(f"{where}: ring bands belong on {' or '.join(RING_METALS)}")
            continue
        if band.net not in SUPPLIES:
            found.append(f"{where}: {band.net} is no supply of the ring")
        least, _, rule = limits[band.layer]
        if nm(band.top) - nm(band.bottom) < least:
            found.append(f"{where}: narrower than {rule}.a ({least / 1000:g} um)")
        if nm(band.left) != 0 or nm(band.right) != width:
            found.append(f"{where}: runs from x {band.left:g} to {band.right:g}, not across the full width")
        if nm(band.bottom) < edge or nm(band.top) > height - edge:
            found.append(f"{where}: inside the top or bottom keep-out")

    for net in SUPPLIES:
        for layer in RING_METALS:
            if not any(band.net == net and band.layer == layer for band in frame.bands):
                found.append(f"{net} has no band on {layer}")

    for layer, (_, space, rule) in limits.items():
        ordered = sorted((b for b in frame.bands if b.layer == layer), key=lambda b: (nm(b.bottom), nm(b.top)))
        for lower, upper in zip(ordered, ordered[1:]):
            gap = nm(upper.bottom) - nm(lower.top)
            pair = f"{layer} bands {lower.net} (to y {lower.top:g}) and {upper.net} (from y {upper.bottom:g})"
            if gap < 0:
                found.append(f"{pair} overlap")
            elif gap < space:
                found.append(f"{pair} are {gap / 1000:g} um apart, under {rule}.b ({space / 1000:g} um)")

    # TopVia2 straps need every TopMetal2 band inside a TopMetal1 band of its net
    lower = [b for b in frame.bands if b.layer == "TopMetal1"]
    upper = [b for b in frame.bands if b.layer == "TopMetal2"]
    for band in upper:
        if not any(_within(band, other) and other.net == band.net for other in lower):
            found.append(f"{band.net} band on TopMetal2 at y {band.bottom:g} to {band.top:g} lies in no TopMetal1 band of its net")
    for band in lower:
        if not any(_within(other, band) and other.net == band.net for other in upper):
            found.append(f"{band.net} band on TopMetal1 at y {band.bottom:g} to {band.top:g} has no TopMetal2 band to strap")
    return found


def _within(inner, outer):
    return nm(outer.bottom) <= nm(inner.bottom) and nm(inner.top) <= nm(outer.top)


def _inside(frame, left, bottom, right, top):
    return 0 <= nm(left) < nm(right) <= nm(frame.width) and 0 <= nm(bottom) < nm(top) <= nm(frame.height)


def _pin_problems(frame):
    found = []
    seen = set()
    for pin in frame.pins:
        where = f"pin {pin.name}"
        seen.add(pin.name)
        if pin.name not in KIT_PIN_LEFT:
            found.append(f"{where}: the kit has no core-side pin of that name")
            continue
        if not _inside(frame, pin.left, pin.bottom, pin.right, pin.top):
            found.append(f"{where}: outside the frame")
        if pin.layer != KIT_PIN_LAYER:
            found.append(f"{where}: on {pin.layer}, the kit's is on {KIT_PIN_LAYER}")
        if nm(pin.left) != nm(KIT_PIN_LEFT[pin.name]):
            found.append(f"{where}: left edge at x {pin.left:g}, the kit's is at {KIT_PIN_LEFT[pin.name]:g}")
        if nm(pin.width) != nm(KIT_PIN_WIDTH):
            found.append(f"{where}: {pin.width:g} um wide, the kit's is {KIT_PIN_WIDTH:g}")
        if nm(pin.top) != nm(frame.height):
            found.append(f"{where}: ends at y {pin.top:g}, short of the core side at {frame.height:g}")
        if nm(pin.bottom) > nm(frame.height) - nm(frame.edge_keepout):
            found.append(f"{where}: starts at y {pin.bottom:g}, inside the top keep-out")
    for name in KIT_PIN_LEFT:
        if name not in seen:
            found.append(f"pin {name}: missing")
    return found


def _stub_problems(frame, rules):
    found = []
    stub = frame.stub
    where = f"{stub.name} stub"
    if not _inside(frame, stub.left, stub.bottom, stub.right, stub.top):
        found.append(f"{where}: outside the frame")
    if tuple(map(nm, (stub.left, stub.bottom, stub.right, stub.top))) != tuple(map(nm, KIT_STUB)):
        found.append(f"{where}: at x {stub.left:g} to {stub.right:g}, y {stub.bottom:g} to {stub.top:g}, "
                     f"the kit's is at x {KIT_STUB[0]:g} to {KIT_STUB[2]:g}, y {KIT_STUB[1]:g} to {KIT_STUB[3]:g}")
    if tuple(stub.layers) != STUB_LAYERS:
        found.append(f"{where}: on {', '.join(stub.layers)}, not {STUB_LAYERS[0]} to {STUB_LAYERS[-1]}")
    spaces = {"TopMetal1": rules.tm1_space, "TopMetal2": rules.tm2_space}
    for band in frame.bands:
        if band.layer in stub.layers and band.layer in spaces:
            gap = nm(band.bottom) - nm(stub.top)
            if gap < nm(spaces[band.layer]):
                found.append(f"{where}: {gap / 1000:g} um from the {band.net} band on {band.layer}")
    return found


def _keepout_problems(frame, rules):
    found = []
    required = {layer: SIDE_KEEPOUT_DEVICE for layer in DEVICE_LAYERS}
    required.update({layer: SIDE_KEEPOUT_METAL for layer in LOWER_METALS})
    given = {}
    for keepout in frame.side_keepouts:
        for layer in keepout.layers:
            given[layer] = min(given.get(layer, keepout.distance), keepout.distance)

    for layer, least in required.items():
        if layer not in given:
            found.append(f"side keep-out for {layer}: missing")
        elif nm(given[layer]) < nm(least):
            found.append(f"side keep-out for {layer}: {given[layer]:g} um, under {least:g} um")
    if "NWell" in given:
        clearance = nm(given["NWell"]) - nm(rules.nwell_overhang)
        if clearance < nm(rules.nwell_space):
            found.append(f"side keep-out for NWell: leaves {clearance / 1000:g} um to a kit neighbour's NWell, "
                         f"under NW.b1 ({rules.nwell_space:g} um)")

    if nm(frame.edge_keepout) < nm(EDGE_KEEPOUT):
        found.append(f"top and bottom keep-out: {frame.edge_keepout:g} um, under {EDGE_KEEPOUT:g} um")
    metal = nm(given.get("Metal2", SIDE_KEEPOUT_METAL))
    for pin in frame.pins:
        if nm(pin.left) < metal or nm(pin.right) > nm(frame.width) - metal:
            found.append(f"pin {pin.name}: inside the side keep-out for Metal2")
    if nm(frame.stub.left) < metal or nm(frame.stub.right) > nm(frame.width) - metal:
        found.append(f"{frame.stub.name} stub: inside the side keep-out for the lower metals")
    return found


def _zone_problems(frame):
    found = []
    edge, height = nm(frame.edge_keepout), nm(frame.height)
    if sorted(zone.name for zone in frame.zones) != ["driver", "hv_logic", "lv_logic"]:
        found.append(f"zones: {', '.join(zone.name for zone in frame.zones)}, not driver, hv_logic and lv_logic")
    for zone in frame.zones:
        where = f"zone {zone.name} at y {zone.bottom:g} to {zone.top:g}"
        if not edge <= nm(zone.bottom) < nm(zone.top) <= height - edge:
            found.append(f"{where}: outside the frame or inside the top or bottom keep-out")
        if zone.well not in ("vddio", "vdd"):
            found.append(f"{where}: its NWell is on {zone.well}, not vddio or vdd")

    ordered = sorted(frame.zones, key=lambda zone: nm(zone.bottom))
    for lower, upper in zip(ordered, ordered[1:]):
        if nm(upper.bottom) < nm(lower.top):
            found.append(f"zones {lower.name} and {upper.name} overlap")

    if nm(frame.well_spacing) < nm(WELL_SPACING):
        found.append(f"vddio-to-vdd NWell spacing: {frame.well_spacing:g} um, under {WELL_SPACING:g} um")
    for one in frame.zones:
        for other in frame.zones:
            if one.well == "vddio" and other.well == "vdd":
                gap = max(nm(other.bottom) - nm(one.top), nm(one.bottom) - nm(other.top))
                if gap < nm(frame.well_spacing):
                    found.append(f"zones {one.name} (vddio) and {other.name} (vdd) are {gap / 1000:g} um apart, "
                                 f"under the {frame.well_spacing:g} um NWell spacing")
    return found


def problems(frame, rules=KIT):
    found = []
    if (nm(frame.width), nm(frame.height)) != (nm(PAD_WIDTH), nm(PAD_HEIGHT)):
        found.append(f"pad size {frame.width:g} by {frame.height:g} um, not {PAD_WIDTH:g} by {PAD_HEIGHT:g}")
    if frame.site != PAD_SITE or tuple(frame.symmetry) != SYMMETRY:
        found.append(f"site {frame.site} with symmetry {' '.join(frame.symmetry)}, not {PAD_SITE} with {' '.join(SYMMETRY)}")
    if nm(frame.corner) != nm(frame.height) or frame.corner_site != CORNER_SITE:
        found.append(f"corner {frame.corner:g} um on {frame.corner_site}, not {frame.height:g} um on {CORNER_SITE}")
    found += _band_problems(frame, rules)
    found += _pin_problems(frame)
    found += _stub_problems(frame, rules)
    found += _keepout_problems(frame, rules)
    found += _zone_problems(frame)
    return found


def check():
    return problems(FRAME)


def bands(layer, frame=FRAME):
    return [band for band in frame.bands if band.layer == layer]


def pin(name, frame=FRAME):
    for candidate in frame.pins:
        if candidate.name == name:
            return candidate
    raise KeyError(f"the frame has no pin {name}")
