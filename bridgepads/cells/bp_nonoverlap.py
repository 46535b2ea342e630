"""bp_nonoverlap: break-before-make gate drive for the output pair, all on vddio."""
from .. import layout as lay
from ..layout import Drawer, Mos
from ..ports import Port

KIND = "leaf"
PORTS = (
    Port("p", "input", "vddio", "core"),
    Port("n", "input", "vddio", "core"),
    Port("pg", "output", "vddio", "core", function="p"),
    Port("ng", "output", "vddio", "core", function="n"),
    Port("vddio", "power"),
    Port("vss", "ground"),
)
PORT_NAMES = [port.name for port in PORTS]

# devices as in the schematic
DEVICES = {
    "XP_NOR_P": Mos("p", 2.0, 0.45, 1, "nor_s", "p", "vddio"),
    "XP_NOR_D": Mos("p", 2.0, 0.45, 1, "x_p", "ng_d", "nor_s"),
    "XN_NOR_P": Mos("n", 1.0, 0.45, 1, "x_p", "p", "vss"),
    "XN_NOR_D": Mos("n", 1.0, 0.45, 1, "x_p", "ng_d", "vss"),
    "XP_PG": Mos("p", 4.0, 0.45, 1, "pg", "x_p", "vddio"),
    "XN_PG": Mos("n", 2.0, 0.45, 1, "pg", "x_p", "vss"),
    "XP_NAND_N": Mos("p", 1.0, 0.45, 1, "x_n", "n", "vddio"),
    "XP_NAND_D": Mos("p", 1.0, 0.45, 1, "x_n", "pg_d", "vddio"),
    "XN_NAND_N": Mos("n", 2.0, 0.45, 1, "x_n", "n", "nand_s"),
    "XN_NAND_D": Mos("n", 2.0, 0.45, 1, "nand_s", "pg_d", "vss"),
    "XP_NG": Mos("p", 4.0, 0.45, 1, "ng", "x_n", "vddio"),
    "XN_NG": Mos("n", 2.0, 0.45, 1, "ng", "x_n", "vss"),
    "XP_DP1": Mos("p", 0.6, 0.8, 1, "pg_m", "pg", "vddio"),
    "XN_DP1": Mos("n", 0.3, 0.8, 1, "pg_m", "pg", "vss"),
    "XP_DP2": Mos("p", 0.6, 0.8, 1, "pg_d", "pg_m", "vddio"),
    "XN_DP2": Mos("n", 0.3, 0.8, 1, "pg_d", "pg_m", "vss"),
    "XP_DN1": Mos("p", 0.6, 0.8, 1, "ng_m", "ng", "vddio"),
    "XN_DN1": Mos("n", 0.3, 0.8, 1, "ng_m", "ng", "vss"),
    "XP_DN2": Mos("p", 0.6, 0.8, 1, "ng_d", "ng_m", "vddio"),
    "XN_DN2": Mos("n", 0.3, 0.8, 1, "ng_d", "ng_m", "vss"),
}
BULK = {"n": "vss", "p": "vddio"}
INTERNAL = ("x_p", "x_n", "nor_s", "nand_s", "pg_m", "pg_d", "ng_m", "ng_d")

# floor plan: NMOS groups left to right, fingers in order; each PMOS group sits with the gate of
# its first named finger over the gate of the second
N_GROUPS = (
    ("XN_NOR_P", "XN_NOR_D"),
    ("XN_NAND_D", "XN_NAND_N"),
    ("XN_PG",),
    ("XN_NG",),
    ("XN_DP1",),
    ("XN_DP2",),
    ("XN_DN1",),
    ("XN_DN2",),
)
P_GROUPS = (
    (("XP_NOR_P", "XP_NOR_D"), ("XP_NOR_D", "XN_NOR_P")),
    (("XP_NAND_N", "XP_NAND_D"), ("XP_NAND_D", "XN_NAND_D")),
    (("XP_PG",), ("XP_PG", "XN_PG")),
    (("XP_NG",), ("XP_NG", "XN_NG")),
    (("XP_DP1",), ("XP_DP1", "XN_DP1")),
    (("XP_DP2",), ("XP_DP2", "XN_DP2")),
    (("XP_DN1",), ("XP_DN1", "XN_DN1")),
    (("XP_DN2",), ("XP_DN2", "XN_DN2")),
)

# Metal3 tracks between the NMOS and PMOS gate pads, bottom to top where the taps allow
TRACK_ORDER = ("p", "n", "pg_d", "ng_d", "x_p", "x_n", "pg", "ng", "pg_m", "ng_m")
TRACK_PITCH = 0.70
TRACK_MARGIN = 0.60


def _circuit(cell):
    circuit = cell.new_circuit()
    nets = {}
    for name in PORT_NAMES + list(INTERNAL):
        nets[name] = circuit.new_net(name=name, external=name in PORT_NAMES)

    n_groups = [lay.chain(group, DEVICES) for group in N_GROUPS]
    p_groups = [(lay.chain(group, DEVICES), anchor) for group, anchor in P_GROUPS]
    lay.instantiate(circuit, nets, n_groups + [fingers for fingers, _ in p_groups], DEVICES, BULK)
    return nets, n_groups, p_groups


def build():
    cell = lay.new_cell("bp_nonoverlap")
    nets, n_groups, p_groups = _circuit(cell)
    draw = Drawer(cell, nets)
    ring_half = lay.RING_WIDTH / 2

    # NMOS groups from x = 0, then each PMOS group over its anchor gate
    n_placed = lay.place_row(n_groups)
    gate_x = {finger.name: finger.x for fingers in n_groups for finger in fingers}
    p_placed = []
    p_right = None
    for fingers, (own, anchor) in p_groups:
        lay.place_fingers(fingers, 0.0)
        shift = gate_x[anchor] - next(finger.x for finger in fingers if finger.name == own)
        columns = lay.place_fingers(fingers, round(shift, 4))
        left = fingers[0].x - fingers[0].l / 2 - lay.SD_WIDTH
        if p_right is not None and left < p_right + lay.DEVICE_GAP - 1e-6:
            raise ValueError(f"{fingers[0].name} overlaps the PMOS left of it")
        p_right = lay.fingers_right(fingers)
        p_placed.append((fingers, columns))
    p_rows = [fingers for fingers, _ in p_placed]
    first = p_rows[0][0]
    region_left = min(0.0, first.x - first.l / 2 - lay.SD_WIDTH)
    region_right = max(lay.fingers_right(n_groups[-1]), p_right)

    # NMOS with the band-side Activ edge at y = 0
    taps, n_far = draw.row(n_placed, 0.0, True, "vss", lay.tied_nets(n_groups, INTERNAL))

    # PMOS edge from the rings or the tracks, whichever needs more
    n_inner, n_outer = lay.ring_boxes((region_left, n_far, region_right, lay.PAD_OFFSET + lay.PAD_HALF))
    band_nets = {net for _, _, net, _ in taps} | {finger.gate for fingers in p_rows for finger in fingers}
    band_nets |= {finger.left for fingers in p_rows for finger in fingers} | {finger.right for fingers in p_rows for finger in fingers}
    band_nets -= {"vddio"} | lay.tied_nets(p_rows, INTERNAL)
    p_inner_bottom = n_outer[3] + lay.RING_WIDTH + 2 * lay.WELL_MARGIN + lay.OUTER_STEP
    p_edge = p_inner_bottom + ring_half + lay.RING_CLEARANCE + lay.PAD_OFFSET + lay.PAD_HALF
    p_edge = lay.snap(max(p_edge, 2 * lay.PAD_OFFSET + 2 * TRACK_MARGIN + (len(band_nets) - 1) * TRACK_PITCH))

    p_taps, p_far = draw.row(p_placed, p_edge, False, "vddio", lay.tied_nets(p_rows, INTERNAL))
    taps += p_taps
    p_inner, p_outer = lay.ring_boxes((region_left, p_edge - lay.PAD_OFFSET - lay.PAD_HALF, region_right, p_far))

    hv_box = draw.hv_block(n_placed, p_placed, (n_inner, n_outer, p_inner, p_outer), p_edge)
    oxide = lay.OXIDE_MARGIN
    _, tracks, bridges = lay.track_plan(taps, TRACK_ORDER, p_edge, TRACK_PITCH, TRACK_MARGIN)

    # taps up or down to their tracks on Metal2, tracks on Metal3, pins at the block's edges
    edges = (hv_box[0] - oxide, hv_box[2] + oxide)
    ends = draw.tap_lines(taps, tracks)
    draw.track_lines(tracks, ends, bridges, edges, (("p", "n"), ("pg", "ng")))

    # supply rails on Metal2, vss tied on the right of the NMOS outer ring
    draw.supply_rails((n_inner, n_outer, p_inner, p_outer), edges, n_outer[2])

    draw.finish()
    return cell
