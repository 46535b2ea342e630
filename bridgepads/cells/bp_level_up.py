"""bp_level_up: vdd to vddio level shifter with a reset on vddio, flexcell inverter for the complement input."""
from c4m.pdk import ihpsg13g2 as kit

from .. import layout as lay, template
from ..layout import Drawer, Mos, rect
from ..ports import Port

KIND = "leaf"
PORTS = (
    Port("a", "input", "vdd", "core"),
    Port("rst", "input", "vddio", "core"),
    Port("y", "output", "vddio", "core", function="a & !rst"),
    Port("y_n", "output", "vddio", "core", function="!a | rst"),
    Port("vddio", "power"),
    Port("vdd", "power"),
    Port("vss", "ground"),
)
PORT_NAMES = [port.name for port in PORTS]

# HV devices as in the schematic; w is the total over all fingers
DEVICES = {
    "XP_RSTN": Mos("p", 0.6, 0.45, 1, "rst_n", "rst", "vddio"),
    "XN_RSTN": Mos("n", 0.6, 0.45, 1, "rst_n", "rst", "vss"),
    "XN_A": Mos("n", 8.0, 0.45, 2, "x_n", "a", "s_a"),
    "XN_EN": Mos("n", 8.0, 0.45, 2, "s_a", "rst_n", "vss"),
    "XP_EN": Mos("p", 0.6, 0.45, 1, "s_a", "rst_n", "vddio"),
    "XN_AN": Mos("n", 8.0, 0.45, 2, "x", "a_n", "vss"),
    "XN_RST": Mos("n", 2.0, 0.45, 1, "x", "rst", "vss"),
    "XP_X": Mos("p", 0.5, 0.45, 1, "x", "x_n", "vddio"),
    "XP_XN": Mos("p", 0.5, 0.45, 1, "x_n", "x", "vddio"),
    "XN_X": Mos("n", 0.6, 0.45, 1, "x", "x_n", "vss"),
    "XN_XN": Mos("n", 0.6, 0.45, 1, "x_n", "x", "vss"),
    "XP_Y": Mos("p", 4.0, 0.45, 1, "y", "x_n", "vddio"),
    "XN_Y": Mos("n", 2.0, 0.45, 1, "y", "x_n", "vss"),
    "XP_YN": Mos("p", 4.0, 0.45, 1, "y_n", "x", "vddio"),
    "XN_YN": Mos("n", 2.0, 0.45, 1, "y_n", "x", "vss"),
}
BULK = {"n": "vss", "p": "vddio"}
INTERNAL = ("a_n", "rst_n", "s_a", "x", "x_n")

# floor plan: NMOS groups left to right, fingers in order; each PMOS sits with its drain over
# the named NMOS column
N_GROUPS = (
    ("XN_RSTN",),
    ("XN_EN", "XN_A", "XN_A", "XN_EN"),
    ("XN_AN", "XN_AN"),
    ("XN_RST", "XN_X"),
    ("XN_Y",),
    ("XN_YN",),
    ("XN_XN",),
)
P_GROUPS = (
    (("XP_RSTN",), ("XN_RSTN", "rst_n")),
    (("XP_XN",), ("XN_A", "x_n")),
    (("XP_X",), ("XN_AN", "x")),
    (("XP_Y",), ("XN_Y", "y")),
    (("XP_YN",), ("XN_YN", "y_n")),
    (("XP_EN",), ("XN_XN", "x_n")),
)

# s_a stays tied in the NMOS row, because the XN_A gates take their vias over it. It reaches XP_EN
# from its bar: Metal2 along the bar to the right of every lower net's taps, then Metal3 up to its
# own track. The nets pinned on the right must therefore keep their tracks above it.
BAR_NET = "s_a"

# Metal3 tracks between the NMOS and PMOS gate pads, bottom to top where the taps allow
TRACK_ORDER = ("rst", "rst_n", "a", "a_n", "x", "x_n", "s_a", "y", "y_n")
PINNED = (("a", "rst"), ("y", "y_n"))
TRACK_PITCH = 0.70
TRACK_MARGIN = 0.60

# flexcell inv_x1 and tie: pin strips and rails, from the canvas
LV_INVERTER = "inv_x1"
TIE_WIDTH = 0.8
LV_HEIGHT = 5.31
LV_RAIL_Y = 0.56
LV_INPUT_X = 0.255
LV_OUTPUT_X = 0.765
LV_PIN_Y = (1.50, 3.80)
LV_MARGIN = 0.5
WELL_GAP = round(template.WELL_SPACING + 0.1, 3)


def _circuit(cell):
    circuit = cell.new_circuit()
    nets = {}
    for name in PORT_NAMES + list(INTERNAL):
        nets[name] = circuit.new_net(name=name, external=name in PORT_NAMES)

    n_groups = [lay.chain(group, DEVICES) for group in N_GROUPS]
    p_groups = [(lay.chain(group, DEVICES), anchor) for group, anchor in P_GROUPS]
    lay.instantiate(circuit, nets, n_groups + [fingers for fingers, _ in p_groups], DEVICES, BULK)

    lv_cell = kit.stdcelllib.cells[LV_INVERTER]
    tie_cell = kit.stdcelllib.cells["tie"]
    inverter = circuit.instantiate(lv_cell, name="XLV")
    tie = circuit.instantiate(tie_cell, name="XTIE")
    for port, net in (("i", "a"), ("nq", "a_n"), ("vdd", "vdd"), ("vss", "vss")):
        nets[net].childports += inverter.ports[port]
    for port in ("vdd", "vss"):
        nets[port].childports += tie.ports[port]
    return nets, n_groups, p_groups, (inverter, lv_cell), (tie, tie_cell)


def _bar_riser(draw, n_placed, taps, order, tracks):
    """Via stack on the s_a bar, Metal2 along it to the right and Metal3 up to the track; return the riser x."""
    columns = next(columns for _, columns in n_placed if any(column.net == BAR_NET for column in columns))
    mine = [column for column in columns if column.net == BAR_NET]
    inside = [column for column in columns if mine[0].x <= column.x <= mine[-1].x]
    # centre line of the bar that Drawer.join draws
    bar_y = min(column.strip[0] for column in inside) - lay.METAL[1].min_space - 0.1
    below = set(order[:order.index(BAR_NET)])
    if below & set(PINNED[1]):
        raise ValueError(f"{BAR_NET} track lies above a net pinned on the right, its riser would cross it")
    riser_x = lay.snap(max(x for x, _, net, _ in taps if net in below) + lay.TAP_CLEARANCE)
    half = lay.M2_WIDTH / 2

    start = mine[-1].x
    draw.via(BAR_NET, 1, start, bar_y)
    draw.wire(BAR_NET, lay.METAL[2], rect(start, bar_y - half, riser_x, bar_y + half))
    draw.via(BAR_NET, 2, riser_x, bar_y)
    draw.wire(BAR_NET, lay.METAL[3], rect(riser_x - half, bar_y, riser_x + half, tracks[BAR_NET]))
    return riser_x


def build():
    cell = lay.new_cell("bp_level_up")
    nets, n_groups, p_groups, (inverter, lv_cell), (tie, tie_cell) = _circuit(cell)
    draw = Drawer(cell, nets)
    ring_half = lay.RING_WIDTH / 2
    rail = lay.RAIL / 2
    half = lay.M2_WIDTH / 2

    # NMOS groups from x = 0, band-side Activ edge at y = 0
    n_placed = lay.place_row(n_groups)
    taps, n_far = draw.row(n_placed, 0.0, True, "vss", lay.tied_nets(n_groups, INTERNAL))
    anchors = {}
    for fingers, columns in n_placed:
        for finger in fingers:
            for index in finger.columns:
                anchors.setdefault((lay.owner(finger, DEVICES), columns[index].net), columns[index].x)

    # PMOS groups with their drain over the anchor's drain column
    p_low = {"vddio"}
    p_columns = []
    p_right = None
    for fingers, anchor in p_groups:
        drain = DEVICES[fingers[0].name].drain
        columns = lay.place_fingers(fingers, 0.0)
        shift = anchors[anchor] - next(column.x for column in columns if column.net == drain)
        columns = lay.place_fingers(fingers, round(shift, 4))
        left = fingers[0].x - fingers[0].l / 2 - lay.SD_WIDTH
        if p_right is not None and left < p_right + lay.DEVICE_GAP - 1e-6:
            raise ValueError(f"{fingers[0].name} overlaps the PMOS left of it")
        p_right = lay.fingers_right(fingers)
        p_columns.append((fingers, columns))
    first = p_columns[0][0][0]
    region_left = min(0.0, first.x - first.l / 2 - lay.SD_WIDTH)
    region_right = max(lay.fingers_right(n_groups[-1]), p_right)

    # rings of the NMOS block, then the PMOS edge from the rings or the tracks, whichever is higher
    n_inner, n_outer = lay.ring_boxes((region_left, n_far, region_right, lay.PAD_OFFSET + lay.PAD_HALF))
    band_nets = {net for _, _, net, _ in taps} | {finger.gate for fingers, _ in p_columns for finger in fingers}
    band_nets |= {column.net for _, columns in p_columns for column in columns if column.net not in p_low}
    p_inner_bottom = n_outer[3] + lay.RING_WIDTH + 2 * lay.WELL_MARGIN + lay.OUTER_STEP
    p_edge = p_inner_bottom + ring_half + lay.RING_CLEARANCE + lay.PAD_OFFSET + lay.PAD_HALF
    p_edge = lay.snap(max(p_edge, 2 * lay.PAD_OFFSET + 2 * TRACK_MARGIN + (len(band_nets) - 1) * TRACK_PITCH))

    p_taps, p_far = draw.row(p_columns, p_edge, False, "vddio")
    taps += p_taps
    p_inner, p_outer = lay.ring_boxes((region_left, p_edge - lay.PAD_OFFSET - lay.PAD_HALF, region_right, p_far))

    hv_box = draw.hv_block(n_placed, p_columns, (n_inner, n_outer, p_inner, p_outer), p_edge)
    oxide = lay.OXIDE_MARGIN
    order, tracks, bridges = lay.track_plan(taps, TRACK_ORDER, p_edge, TRACK_PITCH, TRACK_MARGIN)

    # LV inverter and tie left of the HV block, a well spacing from its NWell
    hv_well_left = n_outer[0] - ring_half - lay.WELL_MARGIN
    lv_well = tie_cell.layout.bounds(mask=lay.NWELL.mask)
    lv_well_right = TIE_WIDTH + lv_cell.layout.bounds(mask=lay.NWELL.mask).right
    lv_x = lay.snap(hv_well_left - WELL_GAP - lv_well_right, up=False)
    lv_y = lay.snap((tracks["a"] + tracks["a_n"]) / 2 - sum(LV_PIN_Y) / 2)
    lv_input = (lv_x + TIE_WIDTH + LV_INPUT_X, tracks["a"])
    lv_output = (lv_x + TIE_WIDTH + LV_OUTPUT_X, tracks["a_n"])
    for _, y in (lv_input, lv_output):
        assert LV_PIN_Y[0] - 1e-6 <= y - lv_y <= LV_PIN_Y[1] + 1e-6
    draw.layouter.place(tie, x=lv_x, y=lv_y)
    draw.layouter.place(inverter, x=lv_x + TIE_WIDTH, y=lv_y)
    for net, (pin_x, pin_y) in (("a", lv_input), ("a_n", lv_output)):
        draw.via(net, 1, pin_x, pin_y)
        draw.via(net, 2, pin_x, pin_y)
        draw.wire(net, lay.METAL[2], rect(pin_x - lay.VIA_PAD / 2, pin_y - 0.3, pin_x + lay.VIA_PAD / 2, pin_y + 0.3))

    # taps up or down to their tracks on Metal2, tracks on Metal3
    left_edge = lv_x + lv_well.left - LV_MARGIN
    right_edge = hv_box[2] + oxide
    ends = {net: [] for net in order}
    cuts = {net: [] for net in order}
    for tap_x, tap_y, net, _ in taps:
        draw.wire(net, lay.METAL[2], rect(tap_x - half, min(tap_y, tracks[net]), tap_x + half, max(tap_y, tracks[net])))
        if all(abs(tap_x - x) >= lay.TAP_CLEARANCE - 1e-6 for x in cuts[net]):
            draw.via(net, 2, tap_x, tracks[net])
            cuts[net].append(tap_x)
        ends[net].append(tap_x)
    ends["a"].append(lv_input[0])
    ends["a_n"].append(lv_output[0])
    ends[BAR_NET].append(_bar_riser(draw, n_placed, taps, order, tracks))
    draw.track_lines(tracks, ends, bridges, (left_edge, right_edge), PINNED)

    # supply rails on Metal2, vss tied across the well gap
    gap_x = lay.snap((lv_x + lv_well_right + hv_well_left) / 2)
    draw.supply_rails((n_inner, n_outer, p_inner, p_outer), (left_edge, right_edge), gap_x)

    # LV supplies, vdd on the vddio line left of the HV block
    n_bottom, p_top_inner = n_inner[1], p_inner[3]
    strap_x = lv_x + TIE_WIDTH / 2
    draw.wire("vss", lay.METAL[2], rect(strap_x - rail, n_bottom, strap_x + rail, lv_y + LV_RAIL_Y))
    draw.via("vss", 1, strap_x, lv_y + LV_RAIL_Y)
    draw.wire("vdd", lay.METAL[2], rect(strap_x - rail, lv_y + LV_HEIGHT - LV_RAIL_Y, strap_x + rail, p_top_inner))
    draw.via("vdd", 1, strap_x, lv_y + LV_HEIGHT - LV_RAIL_Y)
    draw.wire("vdd", lay.METAL[2], rect(left_edge, p_top_inner - rail, strap_x + rail, p_top_inner + rail))
    draw.pin("vdd", 2, rect(left_edge, p_top_inner - rail, left_edge + 1.0, p_top_inner + rail))

    draw.finish()
    return cell
