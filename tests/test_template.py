import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from bridgepads import template
from bridgepads.template import FRAME, KIT, KeepOut, problems

KIT_NAMES = {"iovdd": "vddio", "iovss": "vss", "vdd": "vdd", "vss": "vss"}


def mentioning(frame, word, rules=KIT):
    return [problem for problem in problems(frame, rules) if word in problem]


def with_band(frame, layer, start, **changes):
    assert any(band.layer == layer and band.bottom == start for band in frame.bands), f"no {layer} band at {start}"
    return replace(frame, bands=tuple(
        replace(band, **changes) if band.layer == layer and band.bottom == start else band for band in frame.bands))


def with_pin(frame, which, **changes):
    return replace(frame, pins=tuple(replace(pin, **changes) if pin.name == which else pin for pin in frame.pins))


def with_zone(frame, which, **changes):
    return replace(frame, zones=tuple(replace(zone, **changes) if zone.name == which else zone for zone in frame.zones))


def with_side_keepout(frame, layers, distance):
    return replace(frame, side_keepouts=tuple(
        replace(keepout, distance=distance) if keepout.layers == layers else keepout for keepout in frame.side_keepouts))


# frame as built

def test_frame_passes():
    assert template.check() == []


# ring bands

def test_topmetal1_gap_at_and_past_tm1_b():
    assert mentioning(with_band(FRAME, "TopMetal1", 34.5, bottom=34.14), "TM1.b") == []
    assert mentioning(with_band(FRAME, "TopMetal1", 34.5, bottom=34.13), "TM1.b")


def test_topmetal2_gap_at_and_past_tm2_b():
    # both TopMetal2 bands sit flush with their TopMetal1 bands so only the TM2 gap changes
    def flush(gap):
        frame = with_band(FRAME, "TopMetal1", 34.5, bottom=32.5 + gap)
        frame = with_band(frame, "TopMetal2", 8.5, top=32.5)
        return with_band(frame, "TopMetal2", 36.0, bottom=32.5 + gap)
    assert problems(flush(2.0)) == []
    assert mentioning(flush(1.99), "TM2.b")


def test_band_widths_at_and_past_tm1_a_and_tm2_a():
    assert mentioning(with_band(FRAME, "TopMetal1", 126.0, top=127.64), "TM1.a") == []
    assert mentioning(with_band(FRAME, "TopMetal1", 126.0, top=127.63), "TM1.a")
    assert mentioning(with_band(FRAME, "TopMetal2", 127.5, top=129.5), "TM2.a") == []
    assert mentioning(with_band(FRAME, "TopMetal2", 127.5, top=129.49), "TM2.a")


def test_overlapping_bands_fail_in_either_order():
    frame = with_band(FRAME, "TopMetal1", 34.5, bottom=32.0)
    assert mentioning(frame, "overlap")
    assert mentioning(replace(frame, bands=tuple(reversed(frame.bands))), "overlap")


def test_band_short_of_full_width_fails():
    assert mentioning(with_band(FRAME, "TopMetal2", 95.0, right=79.99), "full width")
    assert mentioning(with_band(FRAME, "TopMetal1", 140.0, left=0.01), "full width")


def test_band_in_top_keepout_fails():
    assert problems(with_band(FRAME, "TopMetal1", 160.0, top=179.0)) == []
    assert mentioning(with_band(FRAME, "TopMetal1", 160.0, top=179.01), "keep-out")


def test_unstrapped_band_fails():
    assert mentioning(with_band(FRAME, "TopMetal2", 141.5, net="vss"), "no TopMetal1 band of its net")


def test_missing_bands_fail():
    assert mentioning(replace(FRAME, bands=()), "has no band on TopMetal1")
    only_lower = tuple(band for band in FRAME.bands if band.layer == "TopMetal1")
    assert mentioning(replace(FRAME, bands=only_lower), "has no band on TopMetal2")


# pins and stub

def test_pin_off_the_kit_position_fails():
    assert mentioning(with_pin(FRAME, "c2p", left=18.34), "kit's is at 18.33")
    assert mentioning(with_pin(FRAME, "p2c", left=59.82), "kit's is at 59.83")
    assert mentioning(with_pin(FRAME, "c2p_en", width=0.28), "wide")
    assert mentioning(with_pin(FRAME, "c2p_en", layer="Metal3"), "Metal3")


def test_pin_short_of_the_core_side_or_outside_fails():
    assert mentioning(with_pin(FRAME, "p2c", top=179.99), "short of the core side")
    assert mentioning(with_pin(FRAME, "p2c", top=180.01), "outside the frame")


def test_missing_or_unknown_pin_fails():
    assert mentioning(replace(FRAME, pins=FRAME.pins[1:]), "missing")
    assert mentioning(with_pin(FRAME, "c2p", name="c2p_x"), "no core-side pin")


def test_stub_off_the_kit_position_fails():
    assert mentioning(replace(FRAME, stub=replace(FRAME.stub, left=5.01)), "the kit's is at")
    assert mentioning(replace(FRAME, stub=replace(FRAME.stub, bottom=0.01)), "the kit's is at")
    assert mentioning(replace(FRAME, stub=replace(FRAME.stub, right=80.01)), "outside the frame")
    assert mentioning(replace(FRAME, stub=replace(FRAME.stub, layers=FRAME.stub.layers[1:])), "not Metal2")


# keep-outs

def test_side_keepout_for_devices_at_and_past_limit():
    assert problems(with_side_keepout(FRAME, template.DEVICE_LAYERS, 2.5)) == []
    assert mentioning(with_side_keepout(FRAME, template.DEVICE_LAYERS, 2.49), "NWell: 2.49 um")
    assert mentioning(with_side_keepout(FRAME, template.DEVICE_LAYERS, 2.43), "NWell: 2.43 um")


def test_side_keepout_for_metals_at_and_past_limit():
    assert problems(with_side_keepout(FRAME, template.LOWER_METALS, 1.0)) == []
    assert mentioning(with_side_keepout(FRAME, template.LOWER_METALS, 0.99), "Metal1: 0.99 um")


def test_least_side_keepout_counts_in_either_order():
    tighter = KeepOut(("NWell",), 2.4)
    assert mentioning(replace(FRAME, side_keepouts=FRAME.side_keepouts + (tighter,)), "NWell: 2.4 um")
    assert mentioning(replace(FRAME, side_keepouts=(tighter,) + FRAME.side_keepouts), "NWell: 2.4 um")


def test_nwell_clearance_to_kit_neighbour_at_and_past_nw_b1():
    assert problems(FRAME, KIT._replace(nwell_overhang=0.70)) == []
    assert mentioning(FRAME, "NW.b1", KIT._replace(nwell_overhang=0.71))


def test_missing_keepout_fails():
    metals_only = tuple(keepout for keepout in FRAME.side_keepouts if "Metal1" in keepout.layers)
    assert mentioning(replace(FRAME, side_keepouts=metals_only), "ThickGateOx: missing")


def test_edge_keepout_below_limit_fails():
    assert mentioning(replace(FRAME, edge_keepout=0.99), "top and bottom keep-out")


# zones

def test_well_spacing_between_zones_at_and_past_limit():
    assert problems(with_zone(FRAME, "hv_logic", top=146.0)) == []
    late = with_zone(FRAME, "hv_logic", top=146.01)
    assert mentioning(late, "NWell spacing")
    assert mentioning(replace(late, zones=tuple(reversed(late.zones))), "NWell spacing")
    assert mentioning(replace(FRAME, well_spacing=4.99), "NWell spacing: 4.99")


def test_zone_overlap_and_keepout_fail():
    assert mentioning(with_zone(FRAME, "driver", top=122.01), "overlap")
    assert mentioning(with_zone(FRAME, "lv_logic", top=179.01), "keep-out")
    assert mentioning(replace(FRAME, zones=FRAME.zones[:2]), "zones:")


# garbled input

def test_garbled_number_raises():
    with pytest.raises(ValueError):
        problems(with_band(FRAME, "TopMetal1", 7.0, bottom="7.0"))


# against the kit

def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", *parts)
    if not path.is_file():
        pytest.fail(f"the kit's file {path} is missing")
    return path


def kit_macro(name):
    text = kit_path("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef").read_text()
    body = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.M | re.S)
    if not body:
        pytest.fail(f"the kit's LEF has no macro {name}")
    header, pins = {}, {}
    pin = layer = None
    for line in body[1].splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = words[1]
            pins[pin] = set()
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin:
            pins[pin].add((layer, *map(float, words[1:5])))
        elif pin is None and words[0] in ("SIZE", "SYMMETRY", "SITE"):
            header[words[0]] = words[1:]
    return header, pins


def test_outline_matches_the_kit():
    header, _ = kit_macro("sg13g2_IOPadInOut30mA")
    assert header["SIZE"] == [f"{FRAME.width:.3f}", "BY", f"{FRAME.height:.3f}"]
    assert header["SITE"] == [FRAME.site]
    assert tuple(header["SYMMETRY"]) == FRAME.symmetry


def test_core_pins_match_the_kit():
    _, pins = kit_macro("sg13g2_IOPadInOut30mA")
    for pin in FRAME.pins:
        rects = [rect for rect in pins[pin.name] if rect[0] == "Metal2"]
        assert len(rects) == 1, pin.name
        _, left, _, right, top = rects[0]
        assert (template.nm(left), template.nm(right), template.nm(top)) == (
            template.nm(pin.left), template.nm(pin.right), template.nm(pin.top)), pin.name


def test_stub_matches_the_kit():
    _, pins = kit_macro("sg13g2_IOPadInOut30mA")
    stub = FRAME.stub
    assert {rect[0] for rect in pins["pad"]} == set(stub.layers)
    for _, *box in pins["pad"]:
        assert list(map(template.nm, box)) == list(map(template.nm, (stub.left, stub.bottom, stub.right, stub.top)))


def test_bands_match_the_kit():
    _, pins = kit_macro("sg13g2_IOPadInOut30mA")
    kit = {(KIT_NAMES[name], layer, template.nm(bottom), template.nm(top))
           for name, rects in pins.items() if name in KIT_NAMES
           for layer, left, bottom, right, top in rects
           if layer in template.RING_METALS and (left, right) == (0.0, FRAME.width)}
    ours = {(band.net, band.layer, template.nm(band.bottom), template.nm(band.top)) for band in FRAME.bands}
    assert {entry for entry in kit if entry[1] == "TopMetal1"} == {entry for entry in ours if entry[1] == "TopMetal1"}
    assert {entry for entry in kit if entry[1] == "TopMetal2"} <= ours
    # The kit has no TopMetal2 on vdd and the upper vss, so ours there must sit inside its TopMetal1 bands
    lower = [entry for entry in kit if entry[1] == "TopMetal1"]
    for net, layer, bottom, top in ours - kit:
        assert any(net == other[0] and other[2] <= bottom and top <= other[3] for other in lower), (net, bottom, top)


def test_kit_rules_match_the_pdk():
    from c4m.pdk.ihpsg13g2.pdkmaster import tech
    metals = tech.primitives
    assert (metals["TopMetal1"].min_width, metals["TopMetal1"].min_space) == (KIT.tm1_width, KIT.tm1_space)
    assert (metals["TopMetal2"].min_width, metals["TopMetal2"].min_space) == (KIT.tm2_width, KIT.tm2_space)


def test_kit_neighbours_nwell_overhang():
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(kit_path("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")))
    nwell = layout.find_layer(31, 0)
    overhangs = []
    for name in ("sg13g2_IOPadIn", "sg13g2_Filler2000"):
        header, _ = kit_macro(name)
        cell = layout.cell(name)
        assert cell is not None, name
        wells = db.Region(cell.begin_shapes_rec(nwell)).bbox()
        overhangs += [-wells.left * layout.dbu, wells.right * layout.dbu - float(header["SIZE"][0])]
    assert template.nm(max(overhangs)) == template.nm(KIT.nwell_overhang)
