"""bp_schmitt: latch Schmitt trigger on vddio, HV inverter on vdd, flexcell LV inverter."""
from c4m.pdk import ihpsg13g2 as kit

from .. import layout as lay, template
from ..layout import Device, Drawer, rect
from ..ports import Port

KIND = "leaf"
PORTS = (
    Port("a", "input", "vddio", "pad"),
    Port("y", "output", "vdd", "core", function="a"),
    Port("vddio", "power"),
    Port("vdd", "power"),
    Port("vss", "ground"),
)
PORT_NAMES = [port.name for port in PORTS]

# HV devices per column: (name, kind, w, l, source, gate, drain, bulk)
VDDIO_COLUMNS = (
    (("XN_INPUT", "n", 1.2, 0.45, "vss", "a", "n1", "vss"),
     ("XP_INPUT_0", "p", 4.0, 0.45, "vddio", "a", "n1", "vddio")),
    (None,
     ("XP_INPUT_1", "p", 4.0, 0.45, "vddio", "a", "n1", "vddio")),
    (("XN_FORWARD", "n", 1.0, 0.45, "vss", "n1", "n2", "vss"),
     ("XP_FORWARD", "p", 1.0, 0.45, "vddio", "n1", "n2", "vddio")),
    (("XN_FEEDBACK", "n", 0.3, 0.7, "vss", "n2", "n1", "vss"),
     ("XP_FEEDBACK", "p", 1.0, 0.7, "vddio", "n2", "n1", "vddio")),
)
VDD_COLUMNS = (
    (("XN_SHIFT", "n", 0.6, 0.45, "vss", "n2", "n3", "vss"),
     ("XP_SHIFT", "p", 1.0, 0.45, "vdd", "n2", "n3", "vdd")),
)
LV_INVERTER = "inv_x1"

# vddio and vdd groups: outer ring Activ to outer ring Activ, so the wells keep the template's spacing
GROUP_GAP = round(template.WELL_SPACING + 2 * lay.WELL_MARGIN + 0.06, 3)
LV_GAP = 2.0
TRACK_PITCH = 0.70

# flexcell inv_x1 and tie: pin strips and rails, from the canvas
TIE_WIDTH = 0.8
LV_HEIGHT = 5.31
LV_RAIL_Y = 0.56
LV_INPUT_X = 0.255
LV_OUTPUT_X = 0.765
LV_INPUT_Y = 2.3


def _circuit(cell):
    circuit = cell.new_circuit()
    nets = {}
    for name in ("a", "y", "vddio", "vdd", "vss", "n1", "n2", "n3"):
        nets[name] = circuit.new_net(name=name, external=name in PORT_NAMES)

    devices = []
    for columns in (VDDIO_COLUMNS, VDD_COLUMNS):
        group = []
        for pair in columns:
            placed = []
            for spec in pair:
                if spec is None:
                    placed.append(None)
                    continue
                name, kind, w, l, source, gate, drain, bulk = spec
                prim = lay.HV_NMOS if kind == "n" else lay.HV_PMOS
                instance = circuit.instantiate(prim, name=name, w=w, l=l)
                nets[source].childports += instance.ports["sourcedrain1"]
                nets[drain].childports += instance.ports["sourcedrain2"]
                nets[gate].childports += instance.ports["gate"]
                nets[bulk].childports += instance.ports["bulk"]
                placed.append(Device(name, kind, w, l, source, gate, drain, bulk))
            group.append(tuple(placed))
        devices.append(group)

    lv_cell = kit.stdcelllib.cells[LV_INVERTER]
    tie_cell = kit.stdcelllib.cells["tie"]
    inverter = circuit.instantiate(lv_cell, name="XLV")
    tie = circuit.instantiate(tie_cell, name="XTIE")
    for port, net in (("i", "n3"), ("nq", "y"), ("vdd", "vdd"), ("vss", "vss")):
        nets[net].childports += inverter.ports[port]
    for port in ("vdd", "vss"):
        nets[port].childports += tie.ports[port]
    return nets, devices, (inverter, lv_cell), (tie, tie_cell)


def _lead(pair):
    return pair[0] or pair[1]


def _columns(group, left):
    """Set each column's gate x from the left edge of the device region; return the right edge."""
    x = left
    for pair in group:
        half = _lead(pair).l / 2 + lay.SD_WIDTH
        for device in filter(None, pair):
            device.x = round(x + half, 3)
        x += 2 * half + lay.DEVICE_GAP
    return x - lay.DEVICE_GAP


def build():
    cell = lay.new_cell("bp_schmitt")
    nets, groups, (inverter, lv_cell), (tie, tie_cell) = _circuit(cell)
    draw = Drawer(cell, nets)

    max_n = max(pair[0].w for group in groups for pair in group if pair[0])
    max_p = max(pair[1].w for group in groups for pair in group if pair[1])

    # vertical plan, from the NMOS gate edge at y = 0
    n_region_y = (-max_n - 0.18, lay.PAD_OFFSET + lay.PAD_HALF)
    ring_half = lay.RING_WIDTH / 2

    outer_left = ring_half
    plans = []
    for group in groups:
        region_left = outer_left + lay.OUTER_STEP + ring_half + lay.RING_CLEARANCE
        region_right = _columns(group, region_left)
        n_inner, n_outer = lay.ring_boxes((region_left, n_region_y[0], region_right, n_region_y[1]))
        plans.append(dict(group=group, n_inner=n_inner, n_outer=n_outer))
        outer_left = n_outer[2] + lay.RING_WIDTH + GROUP_GAP

    # PMOS blocks sit one well margin pair above the NMOS outer rings
    n_outer_top = plans[0]["n_outer"][3]
    p_outer_bottom = n_outer_top + lay.RING_WIDTH + 2 * lay.WELL_MARGIN
    p_inner_bottom = p_outer_bottom + lay.OUTER_STEP
    p_edge = p_inner_bottom + ring_half + lay.RING_CLEARANCE + lay.PAD_OFFSET + lay.PAD_HALF
    for plan in plans:
        left_x, _, right_x, _ = plan["n_inner"]
        region = (left_x + ring_half + lay.RING_CLEARANCE, p_edge - lay.PAD_OFFSET - lay.PAD_HALF,
                  right_x - ring_half - lay.RING_CLEARANCE, p_edge + max_p + 0.18)
        p_inner, p_outer = lay.ring_boxes(region)
        plan["p_inner"], plan["p_outer"] = p_inner, p_outer

    # devices
    for plan in plans:
        for nmos, pmos in plan["group"]:
            if nmos:
                draw.mos(nmos, 0.0, facing_up=True)
            if pmos:
                draw.mos(pmos, p_edge, facing_up=False)

    # one pSD over each PMOS row, so the devices' own implants do not leave slivers
    for plan in plans:
        pmos = [pair[1] for pair in plan["group"] if pair[1]]
        left_x = pmos[0].x - pmos[0].l / 2 - lay.SD_WIDTH - lay.PSD_MARGIN
        right_x = pmos[-1].x + pmos[-1].l / 2 + lay.SD_WIDTH + lay.PSD_MARGIN
        draw.shape(lay.PSD, rect(left_x, p_edge - 0.4, right_x, p_edge + max(device.w for device in pmos) + 0.4))

    # rings and wells
    domains = ("vddio", "vdd")
    for plan, domain in zip(plans, domains):
        draw.ring("vss", plan["n_inner"], "p")
        draw.ring(domain, plan["n_outer"], "n", well_net=domain)
        draw.ring(domain, plan["p_inner"], "n", well_net=domain)
        draw.ring("vss", plan["p_outer"], "p")
        left_x, bottom_y, right_x, top_y = plan["p_inner"]
        margin = ring_half + lay.WELL_MARGIN
        draw.wire(domain, lay.NWELL, rect(left_x - margin, bottom_y - margin, right_x + margin, top_y + margin))

    # device straps: sources to the inner ring, gate and drain lines on Metal2
    for plan in plans:
        n_bottom = plan["n_inner"][1]
        p_top = plan["p_inner"][3]
        for nmos, pmos in plan["group"]:
            if nmos:
                draw.wire(nmos.source, lay.METAL[1], rect(nmos.source_x - lay.STRIP / 2, n_bottom, nmos.source_x + lay.STRIP / 2, nmos.placed["top"] - 0.05))
            if pmos:
                draw.wire(pmos.source, lay.METAL[1], rect(pmos.source_x - lay.STRIP / 2, pmos.placed["bottom"] + 0.05, pmos.source_x + lay.STRIP / 2, p_top))
            lead = _lead((nmos, pmos))
            low = nmos.placed["pad_y"] if nmos else lay.PAD_OFFSET
            high = pmos.placed["pad_y"] if pmos else p_edge - lay.PAD_OFFSET
            for x, net in ((lead.source_x, lead.gate), (lead.drain_x, lead.drain)):
                draw.wire(net, lay.METAL[2], rect(x - lay.M2_WIDTH / 2, low, x + lay.M2_WIDTH / 2, high))

    # oxide over both HV groups
    first_outer, last_outer = plans[0]["p_outer"], plans[-1]["p_outer"]
    hv_box = (plans[0]["n_outer"][0] - ring_half, plans[0]["n_outer"][1] - ring_half,
              last_outer[2] + ring_half, first_outer[3] + ring_half)
    margin = lay.OXIDE_MARGIN
    draw.shape(lay.OXIDE, rect(hv_box[0] - margin, hv_box[1] - margin, hv_box[2] + margin, hv_box[3] + margin))

    # signal tracks on Metal3 between the NMOS and PMOS gate pads
    band_low, band_high = lay.PAD_OFFSET, p_edge - lay.PAD_OFFSET
    middle = (band_low + band_high) / 2
    tracks = {net: lay.snap(middle + (index - 2) * TRACK_PITCH) for index, net in enumerate(("a", "n1", "n2", "n3", "y"))}

    # LV inverter and tie right of the oxide, input and output level with their tracks
    lv_x = lay.snap(hv_box[2] + margin + LV_GAP)
    lv_y = lay.snap(tracks["n3"] - LV_INPUT_Y)
    draw.layouter.place(tie, x=lv_x, y=lv_y)
    draw.layouter.place(inverter, x=lv_x + TIE_WIDTH, y=lv_y)
    lv_input = (lv_x + TIE_WIDTH + LV_INPUT_X, tracks["n3"])
    lv_output = (lv_x + TIE_WIDTH + LV_OUTPUT_X, tracks["y"])
    assert abs(lv_output[1] - (lv_y + LV_INPUT_Y + TRACK_PITCH)) < 1e-6

    taps = {net: [] for net in tracks}
    for plan in plans:
        for pair in plan["group"]:
            lead = _lead(pair)
            taps[lead.gate].append(lead.source_x)
            taps[lead.drain].append(lead.drain_x)
    for net, points in taps.items():
        for x in points:
            draw.via(net, 2, x, tracks[net])
    half = lay.M2_WIDTH / 2
    outside_left = hv_box[0] - margin
    right_edge = lv_x + TIE_WIDTH + lv_cell.layout.boundary.right + 0.5
    spans = {
        "a": (outside_left, max(taps["a"])),
        "n1": (min(taps["n1"]), max(taps["n1"])),
        "n2": (min(taps["n2"]), max(taps["n2"])),
        "n3": (min(taps["n3"]), lv_input[0]),
        "y": (lv_output[0], right_edge),
    }
    for net, (start, end) in spans.items():
        draw.wire(net, lay.METAL[3], rect(start - half, tracks[net] - half, end + half, tracks[net] + half))
    for net, (x, y) in (("n3", lv_input), ("y", lv_output)):
        draw.via(net, 1, x, y)
        draw.via(net, 2, x, y)
        draw.wire(net, lay.METAL[2], rect(x - lay.VIA_PAD / 2, y - 0.3, x + lay.VIA_PAD / 2, y + 0.3))
    draw.pin("a", 3, rect(outside_left - half, tracks["a"] - half, outside_left + 1.0, tracks["a"] + half))
    draw.pin("y", 3, rect(right_edge - 1.0, tracks["y"] - half, right_edge + half, tracks["y"] + half))

    # supply rails on Metal2
    rail = lay.RAIL / 2
    n_bottom = plans[0]["n_inner"][1]
    p_top_outer = plans[0]["p_outer"][3]
    p_top_inner = plans[0]["p_inner"][3]
    full = (outside_left, right_edge)
    draw.wire("vss", lay.METAL[2], rect(full[0], n_bottom - rail, full[1], n_bottom + rail))
    draw.wire("vss", lay.METAL[2], rect(full[0], p_top_outer - rail, full[1], p_top_outer + rail))
    for plan in plans:
        for box_name, y in (("n_inner", n_bottom), ("p_outer", p_top_outer)):
            left_x, _, right_x, _ = plan[box_name]
            draw.via_row("vss", 1, left_x + rail, right_x - rail, y)

    gap_x = (plans[0]["n_outer"][2] + plans[1]["n_outer"][0]) / 2
    draw.wire("vss", lay.METAL[2], rect(gap_x - rail, n_bottom, gap_x + rail, p_top_outer))

    for plan, domain in zip(plans, domains):
        left_x, _, right_x, _ = plan["p_inner"]
        end = right_x + rail if domain == "vddio" else right_edge
        draw.wire(domain, lay.METAL[2], rect(left_x - rail, p_top_inner - rail, end, p_top_inner + rail))
        draw.via_row(domain, 1, left_x + rail, right_x - rail, p_top_inner)
        n_outer_top = plan["n_outer"][3]
        draw.wire(domain, lay.METAL[2], rect(left_x - rail, n_outer_top, left_x + rail, p_top_inner))
        draw.via(domain, 1, left_x, n_outer_top)

    # LV supplies
    strap_x = lv_x + TIE_WIDTH / 2
    draw.wire("vss", lay.METAL[2], rect(strap_x - rail, n_bottom, strap_x + rail, lv_y + LV_RAIL_Y))
    draw.via("vss", 1, strap_x, lv_y + LV_RAIL_Y)
    draw.wire("vdd", lay.METAL[2], rect(strap_x - rail, lv_y + LV_HEIGHT - LV_RAIL_Y, strap_x + rail, p_top_inner))
    draw.via("vdd", 1, strap_x, lv_y + LV_HEIGHT - LV_RAIL_Y)

    # supply pins on the rails
    supply_pins = (
        ("vss", outside_left, n_bottom),
        ("vddio", plans[0]["p_inner"][0], p_top_inner),
        ("vdd", plans[1]["p_inner"][0], p_top_inner),
    )
    for net, x, y in supply_pins:
        draw.pin(net, 2, rect(x - rail, y - rail, x + 1.0, y + rail))

    draw.finish()
    return cell


def spec_open_cases():
    return [
        "The voltage across the LV PMOS passes the 1.45 V rating at the 3.6 V, -40 C corners. This is an",
        "open case in signoff/pending.",
    ]
