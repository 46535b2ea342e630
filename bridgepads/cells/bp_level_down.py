"""bp_level_down: vddio to vdd level shifter, an HV inverter on vdd and a flexcell LV inverter."""
from c4m.pdk import ihpsg13g2 as kit

from .. import layout as lay
from ..layout import Device, Drawer, rect
from ..ports import Port

KIND = "leaf"
PORTS = (
    Port("a", "input", "vddio", "core"),
    Port("y", "output", "vdd", "core", function="a"),
    Port("vddio", "power"),
    Port("vdd", "power"),
    Port("vss", "ground"),
)
PORT_NAMES = [port.name for port in PORTS]

# HV inverter on vdd, as (name, kind, w, l, source, gate, drain, bulk) per device
NMOS = ("XN_SHIFT", "n", 1.5, 0.45, "vss", "a", "a_n", "vss")
PMOS = ("XP_SHIFT", "p", 4.0, 0.45, "vdd", "a", "a_n", "vdd")
# inv_x4 for its gate load on a_n, see the schematic
LV_INVERTER = "inv_x4"

LV_GAP = 2.0
TRACK_PITCH = 0.70

# flexcell inv_x4 and tie: pin strips and rails, from the canvas
TIE_WIDTH = 0.8
LV_HEIGHT = 5.31
LV_RAIL_Y = 0.56
LV_INPUT_X = 0.255
LV_OUTPUT_X = 0.765
# a_n and y meet the pin strips above inv_x4's output strap, which a via at 3.0 notches
LV_INPUT_Y = 2.5


def _circuit(cell):
    circuit = cell.new_circuit()
    nets = {}
    for name in PORT_NAMES + ["a_n"]:
        nets[name] = circuit.new_net(name=name, external=name in PORT_NAMES)

    devices = []
    for name, kind, w, l, source, gate, drain, bulk in (NMOS, PMOS):
        prim = lay.HV_NMOS if kind == "n" else lay.HV_PMOS
        instance = circuit.instantiate(prim, name=name, w=w, l=l)
        nets[source].childports += instance.ports["sourcedrain1"]
        nets[drain].childports += instance.ports["sourcedrain2"]
        nets[gate].childports += instance.ports["gate"]
        nets[bulk].childports += instance.ports["bulk"]
        devices.append(Device(name, kind, w, l, source, gate, drain, bulk))

    lv_cell = kit.stdcelllib.cells[LV_INVERTER]
    tie_cell = kit.stdcelllib.cells["tie"]
    inverter = circuit.instantiate(lv_cell, name="XLV")
    tie = circuit.instantiate(tie_cell, name="XTIE")
    for port, net in (("i", "a_n"), ("nq", "y"), ("vdd", "vdd"), ("vss", "vss")):
        nets[net].childports += inverter.ports[port]
    for port in ("vdd", "vss"):
        nets[port].childports += tie.ports[port]
    return nets, devices, (inverter, lv_cell), (tie, tie_cell)


def build():
    cell = lay.new_cell("bp_level_down")
    nets, (nmos, pmos), (inverter, lv_cell), (tie, tie_cell) = _circuit(cell)
    draw = Drawer(cell, nets)
    ring_half = lay.RING_WIDTH / 2
    half = lay.M2_WIDTH / 2
    rail = lay.RAIL / 2

    # one column, NMOS gate edge at y = 0
    region_left = ring_half + lay.OUTER_STEP + ring_half + lay.RING_CLEARANCE
    column_half = nmos.l / 2 + lay.SD_WIDTH
    nmos.x = pmos.x = round(region_left + column_half, 3)
    region_right = region_left + 2 * column_half
    n_inner, n_outer = lay.ring_boxes((region_left, -nmos.w - 0.18, region_right, lay.PAD_OFFSET + lay.PAD_HALF))

    # PMOS block one well margin pair above the NMOS outer ring
    p_inner_bottom = n_outer[3] + lay.RING_WIDTH + 2 * lay.WELL_MARGIN + lay.OUTER_STEP
    p_edge = p_inner_bottom + ring_half + lay.RING_CLEARANCE + lay.PAD_OFFSET + lay.PAD_HALF
    p_inner, p_outer = lay.ring_boxes((
        n_inner[0] + ring_half + lay.RING_CLEARANCE, p_edge - lay.PAD_OFFSET - lay.PAD_HALF,
        n_inner[2] - ring_half - lay.RING_CLEARANCE, p_edge + pmos.w + 0.18))

    # devices, with one pSD over the PMOS
    draw.mos(nmos, 0.0, facing_up=True)
    draw.mos(pmos, p_edge, facing_up=False)
    draw.shape(lay.PSD, rect(pmos.x - column_half - lay.PSD_MARGIN, p_edge - 0.4,
                             pmos.x + column_half + lay.PSD_MARGIN, p_edge + pmos.w + 0.4))

    # rings and the vdd well
    draw.ring("vss", n_inner, "p")
    draw.ring("vdd", n_outer, "n", well_net="vdd")
    draw.ring("vdd", p_inner, "n", well_net="vdd")
    draw.ring("vss", p_outer, "p")
    margin = ring_half + lay.WELL_MARGIN
    draw.wire("vdd", lay.NWELL, rect(p_inner[0] - margin, p_inner[1] - margin, p_inner[2] + margin, p_inner[3] + margin))

    # sources to the inner rings, gate and drain lines on Metal2
    n_bottom, p_top = n_inner[1], p_inner[3]
    draw.wire("vss", lay.METAL[1], rect(nmos.source_x - lay.STRIP / 2, n_bottom, nmos.source_x + lay.STRIP / 2, nmos.placed["top"] - 0.05))
    draw.wire("vdd", lay.METAL[1], rect(pmos.source_x - lay.STRIP / 2, pmos.placed["bottom"] + 0.05, pmos.source_x + lay.STRIP / 2, p_top))
    for x, net in ((nmos.source_x, "a"), (nmos.drain_x, "a_n")):
        draw.wire(net, lay.METAL[2], rect(x - half, nmos.placed["pad_y"], x + half, pmos.placed["pad_y"]))

    # oxide over the HV block
    hv_box = (n_outer[0] - ring_half, n_outer[1] - ring_half, p_outer[2] + ring_half, p_outer[3] + ring_half)
    oxide = lay.OXIDE_MARGIN
    draw.shape(lay.OXIDE, rect(hv_box[0] - oxide, hv_box[1] - oxide, hv_box[2] + oxide, hv_box[3] + oxide))

    # signal tracks on Metal3 between the NMOS and PMOS gate pads
    middle = p_edge / 2
    tracks = {net: lay.snap(middle + (index - 1) * TRACK_PITCH) for index, net in enumerate(("a", "a_n", "y"))}

    # LV inverter and tie right of the oxide, input and output level with their tracks
    lv_x = lay.snap(hv_box[2] + oxide + LV_GAP)
    lv_y = lay.snap(tracks["a_n"] - LV_INPUT_Y)
    draw.layouter.place(tie, x=lv_x, y=lv_y)
    draw.layouter.place(inverter, x=lv_x + TIE_WIDTH, y=lv_y)
    lv_input = (lv_x + TIE_WIDTH + LV_INPUT_X, tracks["a_n"])
    lv_output = (lv_x + TIE_WIDTH + LV_OUTPUT_X, tracks["y"])
    assert abs(lv_output[1] - (lv_y + LV_INPUT_Y + TRACK_PITCH)) < 1e-6

    draw.via("a", 2, nmos.source_x, tracks["a"])
    draw.via("a_n", 2, nmos.drain_x, tracks["a_n"])
    outside_left = hv_box[0] - oxide
    right_edge = lv_x + TIE_WIDTH + lv_cell.layout.boundary.right + 0.5
    spans = {
        "a": (outside_left, nmos.source_x),
        "a_n": (nmos.drain_x, lv_input[0]),
        "y": (lv_output[0], right_edge),
    }
    for net, (start, end) in spans.items():
        draw.wire(net, lay.METAL[3], rect(start - half, tracks[net] - half, end + half, tracks[net] + half))
    for net, (x, y) in (("a_n", lv_input), ("y", lv_output)):
        draw.via(net, 1, x, y)
        draw.via(net, 2, x, y)
        draw.wire(net, lay.METAL[2], rect(x - lay.VIA_PAD / 2, y - 0.3, x + lay.VIA_PAD / 2, y + 0.3))
    draw.pin("a", 3, rect(outside_left - half, tracks["a"] - half, outside_left + 1.0, tracks["a"] + half))
    draw.pin("y", 3, rect(right_edge - 1.0, tracks["y"] - half, right_edge + half, tracks["y"] + half))

    # supply rails on Metal2
    p_top_outer = p_outer[3]
    full = (outside_left, right_edge)
    draw.wire("vss", lay.METAL[2], rect(full[0], n_bottom - rail, full[1], n_bottom + rail))
    draw.wire("vss", lay.METAL[2], rect(full[0], p_top_outer - rail, full[1], p_top_outer + rail))
    for box, y in ((n_inner, n_bottom), (p_outer, p_top_outer)):
        draw.via_row("vss", 1, box[0] + rail, box[2] - rail, y)
    left_strap = outside_left + rail
    draw.wire("vss", lay.METAL[2], rect(left_strap - rail, n_bottom, left_strap + rail, p_top_outer))

    draw.wire("vdd", lay.METAL[2], rect(p_inner[0] - rail, p_top - rail, right_edge, p_top + rail))
    draw.via_row("vdd", 1, p_inner[0] + rail, p_inner[2] - rail, p_top)
    draw.wire("vdd", lay.METAL[2], rect(p_inner[0] - rail, n_outer[3], p_inner[0] + rail, p_top))
    draw.via("vdd", 1, p_inner[0], n_outer[3])

    # LV supplies
    strap_x = lv_x + TIE_WIDTH / 2
    draw.wire("vss", lay.METAL[2], rect(strap_x - rail, n_bottom, strap_x + rail, lv_y + LV_RAIL_Y))
    draw.via("vss", 1, strap_x, lv_y + LV_RAIL_Y)
    draw.wire("vdd", lay.METAL[2], rect(strap_x - rail, lv_y + LV_HEIGHT - LV_RAIL_Y, strap_x + rail, p_top))
    draw.via("vdd", 1, strap_x, lv_y + LV_HEIGHT - LV_RAIL_Y)

    # The cell has no device on vddio. Its pin is a Metal2 stub above the vss rail, so that the
    # port list matches the other level shifter and the characteriser can power a from it.
    vddio_y = p_top_outer + 2 * rail + 0.5
    draw.wire("vddio", lay.METAL[2], rect(full[0], vddio_y - rail, full[0] + 2.0, vddio_y + rail))

    # supply pins on the rails
    for net, x, y in (("vss", outside_left, n_bottom), ("vdd", p_inner[0], p_top), ("vddio", full[0], vddio_y)):
        draw.pin(net, 2, rect(x - rail if net != "vddio" else x, y - rail, x + 1.0, y + rail))

    draw.finish()
    return cell


def notes():
    return [
        "The HV inverter is powered from vdd, so no current flows from vddio into the cell. vddio only",
        "sets the swing of a, and the cell has no device on it. The vddio pin is there so that Liberty",
        "can relate a to its supply.",
        "",
        "The output stage is a flexcell inv_x4 although an inv_x1 could drive the load. Its gates hold",
        "a_n steady against the edges of a, which couple in through the HV devices. With inv_x2, a_n",
        "rose 0.16 V over vdd at fs_1p32V_3p60V_m40C and 1.48 V stood across the LV NMOS gate. The LV",
        "stress column gives the figure with inv_x4, which must stay at or under 1.45 V.",
        "",
        "y is defined as follows while a supply is missing or ramping.",
        "",
        "* With vdd and vddio up, y follows a.",
        "* With vddio missing and vdd up, a comes from an unpowered bp_level_up and sits near 0 V. The HV",
        "  inverter holds a_n at vdd, so y is driven low. While vddio ramps, y stays low until a passes",
        "  the HV NMOS threshold, at 0.42 to 0.67 V of vddio in the bench (the on and off columns).",
        "  With a low, y stays under 11 uV through the vddio ramps, which the table prints as 0.000.",
        "* With vdd missing, y has no supply and is not driven. The drain junctions of the LV inverter",
        "  keep it within a diode drop of vss, and the improved pad's vdd detector holds N_G low by",
        "  itself.",
        "* While vdd ramps with a low, y is not held low. The LV PMOS turns on at a lower vdd than the",
        "  HV PMOS, so y rises with vdd until a_n has caught up. The y peak columns give how far, at",
        "  most 0.35 V at sf_1p08V_3p60V_m40C. In the bench logs (the time of vdd_10us_max and",
        "  vdd_1ms_max) every peak came at a vdd of 0.56 V or less, below the 0.6 V or so at which the",
        "  pad's vdd detector releases N_G. The two have not been simulated together yet, so the",
        "  improved pad's power-up bench must show that N_G stays low.",
        "",
        "The HV inverter switches near 0.6 V of a at every vddio, far below 50 % of vddio. A slow",
        "rising edge on a therefore lifts y before a reaches 50 % of vddio, and Liberty gives negative",
        "rise delays at 2.5 ns input transitions. A slow falling edge reaches the switching point late,",
        "and the fall delay grows with the transition.",
    ]
