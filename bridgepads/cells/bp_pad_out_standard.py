"""bp_pad_out_standard: standard tri-state output pad in the 80 x 180 um frame."""
import klayout.db as db
from c4m.pdk import ihpsg13g2 as kit
from pdkmaster.technology import geometry as geo

from .. import frame, layout as lay, template
from ..layout import Drawer, Mos, rect
from ..ports import Port

KIND = "pad"
PORTS = (
    Port("c2p", "input", "vdd", "core"),
    Port("c2p_en", "input", "vdd", "core"),
    Port("pad", "inout", "vddio", "pad", function="c2p", three_state="!c2p_en"),
    Port("vddio", "power"),
    Port("vdd", "power"),
    Port("vss", "ground"),
)
PORT_NAMES = [port.name for port in PORTS]

# gate drivers of the output pair, the NMOS gate hold and the holds of the non-overlap outputs, in one HV block
DRIVE_DEVICES = {
    "XP_PPRE": Mos("p", 8.0, 0.45, 2, "pg_pre", "det_n", "vddio"),
    "XN_NPRE": Mos("n", 8.0, 0.45, 2, "ng_pre", "det", "vss"),
    "XP_PG1": Mos("p", 20.0, 0.45, 4, "pg_b", "pg_pre", "vddio"),
    "XN_PG1": Mos("n", 10.0, 0.45, 2, "pg_b", "pg_pre", "vss"),
    "XP_PG2": Mos("p", 60.0, 0.45, 12, "pg", "pg_b", "vddio"),
    "XN_PG2": Mos("n", 30.0, 0.45, 6, "pg", "pg_b", "vss"),
    "XP_NG1": Mos("p", 20.0, 0.45, 4, "ng_b", "ng_pre", "vddio"),
    "XN_NG1": Mos("n", 10.0, 0.45, 2, "ng_b", "ng_pre", "vss"),
    "XP_NG2": Mos("p", 24.0, 0.45, 4, "ng", "ng_b", "vddio"),
    "XN_NG2": Mos("n", 12.0, 0.45, 2, "ng", "ng_b", "vss"),
    "XN_HOLD": Mos("n", 2.0, 0.45, 1, "ng", "det", "vss"),
}
DRIVE = lay.Block(
    name="bp_pad_out_standard_drive",
    ports=("pg_pre", "ng_pre", "det", "det_n", "pg", "ng", "vddio", "vss"),
    internal=("pg_b", "ng_b"),
    devices=DRIVE_DEVICES,
    # two fingers a group, so that every gate finds a source beside it for its via; the holds of
    # the non-overlap outputs face each other so their taps line up
    n_groups=(("XN_NPRE", "XN_NPRE"), ("XN_PG1", "XN_PG1"), ("XN_PG2", "XN_PG2"), ("XN_PG2", "XN_PG2"),
              ("XN_PG2", "XN_PG2"), ("XN_NG1", "XN_NG1"), ("XN_NG2", "XN_NG2"), ("XN_HOLD",)),
    p_groups=tuple(((device, device), None) for device in ("XP_PPRE",) + ("XP_PG1",) * 2 + ("XP_PG2",) * 6
                   + ("XP_NG1",) * 2 + ("XP_NG2",) * 2),
    track_order=("det", "det_n", "pg_pre", "ng_pre", "pg_b", "ng_b", "pg", "ng"),
    pinned=(("pg_pre", "ng_pre", "det"), ("pg", "ng", "det_n")),
)

# vdd detector, one HV block; store runs out to its MIM under the lower vddio band
DETECT_DEVICES = {
    "XN_SENSE1": Mos("n", 1.5, 1.0, 1, "sense", "vdd", "sense_s"),
    "XN_SENSE2": Mos("n", 1.5, 1.0, 1, "sense_s", "vdd", "vss"),
    "XP_FILL1": Mos("p", 0.3, 10.0, 1, "store", "det_n", "vddio"),
    "XP_TRACK": Mos("p", 0.3, 10.0, 1, "sense", "vdd", "store"),
    "XP_LEAK": Mos("p", 10.0, 0.45, 2, "sense", "vddio", "vddio"),
    "XP_CAP": Mos("p", 4.0, 2.0, 1, "vddio", "sense", "vddio"),
    "XP_READY": Mos("p", 0.3, 2.0, 1, "det_n", "sense", "vddio"),
    "XN_READY": Mos("n", 2.0, 0.45, 1, "det_n", "sense", "vss"),
    "XP_DET": Mos("p", 2.0, 0.45, 1, "det", "det_n", "vddio"),
    "XN_DET": Mos("n", 0.6, 0.45, 1, "det", "det_n", "vss"),
}
DETECT = lay.Block(
    name="bp_pad_out_standard_detect",
    ports=("vdd", "det", "det_n", "store", "vddio", "vss"),
    internal=("sense", "sense_s"),
    devices=DETECT_DEVICES,
    n_groups=(("XN_SENSE2", "XN_SENSE1"), ("XN_READY",), ("XN_DET",)),
    p_groups=((("XP_FILL1", "XP_TRACK"), None), (("XP_LEAK", "XP_LEAK"), None),
              (("XP_CAP",), None), (("XP_READY",), None), (("XP_DET",), None)),
    track_order=("vdd", "store", "sense", "det_n", "det", "vddio"),
    pinned=(("vdd",), ("store", "det_n", "det", "vddio")),
)

# output pair and primary diodes
OUT_DEVICES = {
    "XP_OUT": Mos("p", 396.0, 0.6, 36, "pad", "pg", "vddio"),
    "XN_OUT": Mos("n", 105.0, 0.6, 12, "pad", "ng", "vss"),
    # gates on the inner ring's net: their drain junctions are the primary diodes at the pad
    "XN_ESD": Mos("n", 35.0, 0.6, 4, "pad", "vss", "vss"),
    "XP_ESD": Mos("p", 176.0, 0.6, 16, "pad", "vddio", "vddio"),
}

# drain diffusion between two gates, as the extraction reads it
DRAIN_STRIPE = 0.38

INTERNAL = ("c2p_n", "a_p", "a_n", "p", "n", "y_p", "y_n", "pg_pre", "ng_pre", "pg", "ng", "det", "det_n", "store")

# floor plan in the frame (um)
VSS_SPINE = (1.2, 3.0)
VDDIO_SPINE = (77.0, 78.8)
N_OUT_AT = (7.0, 5.0)
DETECT_AT = (6.0, 24.0)
P_OUT_AT = (8.0, 62.0)
NONOVERLAP_AT = (8.0, 90.5)
DRIVE_AT = (34.0, 90.5)
SHIFT_P_AT = (8.0, 124.1)
# the N shifter sits this far right of the P shifter's edge, which leaves the vdd wells 5 um apart
SHIFT_GAP = 4.4
LV_Y = 151.5
LV_CELLS = (("XTIE_L", "tie", 13.0), ("XINV", "inv_x1", 13.8), ("XAND_P", "and2_x1", 15.4),
            ("XAND_N", "and2_x1", 17.8), ("XTIE_R", "tie", 20.2))
# each LV cell pin: the x of its strip's centre in the cell, and its net
LV_PINS = {
    "XINV": {"i": (0.255, "c2p"), "nq": (0.765, "c2p_n")},
    "XAND_P": {"i0": (0.255, "c2p"), "i1": (0.905, "c2p_en"), "q": (1.815, "a_p")},
    "XAND_N": {"i0": (0.255, "c2p_n"), "i1": (0.905, "c2p_en"), "q": (1.815, "a_n")},
}
PAD_BUS = (30.0, 36.0)

# vertical Metal4 tracks beside the blocks
LEFT = {"vdd": 3.8, "det": 4.6, "a_p": 5.4, "p": 6.2, "n": 7.0}
RIGHT = {"det_n": 72.6, "det": 73.4, "pg": 74.2, "ng": 75.0, "n": 75.8}
GAP = {"pg": 32.0, "ng": 32.6, "det_drive": 33.4}
# tracks between the shifters, right of the P shifter's edge
SHIFT_TRACKS = {"p": 1.3, "det_shift": 2.3, "a_n": 3.1}
# store track from the detector up to its MIM, and the leak PMOS's gate track down onto vddio
STORE_X = 64.0
LEAK_GATE_X = 66.0
# Metal5 lines between the logic rows and above the shifters
ROW_LINES = {"p": 120.2, "n": 120.8, "det": 121.4, "a_n": 148.8, "a_p": 149.4}
VDDIO_BUS_Y = 146.6
STRAP = 0.3
TOP_PAD = 1.64

# the detector's MIMs under the vddio bands, whose TopMetal1 is their top plate: XC_DET from det
# under the upper band, XC_STORE from store under the lower one
MIMS = {"det": (50.0, 97.25, 68.0, 115.25), "store": (44.0, 69.75, 62.0, 87.75)}
MIM_LAYER = (36, 0)
VMIM_LAYER = (129, 0)
MIM_ENCLOSURE = 0.6
# Vmim cuts as the kit's cmim PCell draws them
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_ENCLOSURE = 0.36
GRID = 0.005

PRIMS = kit.tech.primitives
TOP1 = PRIMS["TopMetal1"]
VIA_UP = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}
METAL_UP = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}


class Pad:
    """Drawing state of the pad: the drawer, the instances and the pin boxes of each placed block."""

    def __init__(self, cell, nets):
        self.draw = Drawer(cell, nets)
        self.nets = nets
        self.pins = {}

    # wires, vias and stacks

    def line(self, net, level, x0, y0, x1, y1, width=STRAP):
        half = width / 2
        if x0 == x1:
            box = rect(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            box = rect(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        self.draw.wire(net, PRIMS[METAL_UP[level]], box)

    def vias(self, net, low, high, x, y):
        """Single cuts from Metal<low> up to Metal<high>; pads between them are long enough for the least area."""
        for level in range(low, high):
            self.draw.via(net, level, x, y)
            if low < level < high:
                self.draw.wire(net, lay.METAL[level], rect(x - lay.VIA_PAD / 2, y - 0.26, x + lay.VIA_PAD / 2, y + 0.26))

    def pin_via(self, net, x, y):
        """Via1 on a flexcell pin strip, its Metal1 pad no wider than the strip."""
        cut = lay.VIA[1].width / 2
        self.draw.shape(lay.VIA[1], rect(x - cut, y - cut, x + cut, y + cut), net)
        self.draw.wire(net, lay.METAL[1], rect(x - 0.105, y - 0.145, x + 0.105, y + 0.145))
        self.draw.wire(net, lay.METAL[2], rect(x - 0.145, y - 0.145, x + 0.145, y + 0.145))

    def stack(self, net, low, high, box, top=None):
        """Via arrays from Metal<low> to level <high> (6 is TopMetal1) over box; top sizes the pads from Metal4 up."""
        left, bottom, right, top_edge = box
        for level in range(low, high):
            wide = top if top and level >= 4 else None
            lower = (right - left, top_edge - bottom) if not (top and level > 4) else (top, top)
            upper = (right - left, top_edge - bottom) if not wide else (top, top)
            spacing = {"space": template.VIA_ARRAY_SPACE} if level <= 4 else {}
            self.draw.layout.add_primitive(
                PRIMS[VIA_UP[level]], portnets={"conn": self.nets[net]},
                origin=geo.Point(x=round((left + right) / 2, 4), y=round((bottom + top_edge) / 2, 4)),
                bottom_width=lower[0], bottom_height=lower[1], top_width=upper[0], top_height=upper[1], **spacing)

    def to_band(self, net, low, x, y, width, height):
        """A stack from a Metal<low> piece at (x, y) up to the TopMetal1 band above it."""
        self.stack(net, low, 6, (x - width / 2, y - height / 2, x + width / 2, y + height / 2), top=TOP_PAD)

    def to_spine(self, net, y, spine, low=2, height=0.52):
        """A Metal2 line at y into a Metal5 spine, and the stack that lands it there."""
        left, right = spine
        self.stack(net, low, 5, (left, y - height / 2, right, y + height / 2))

    # blocks

    def place(self, name, cell, at, ports):
        inst = self.draw.circuit.instantiate(cell, name=name)
        for port in ports:
            net = ports[port] if isinstance(ports, dict) else port
            self.nets[net].childports += inst.ports[port]
        self.draw.layouter.place(inst, x=at[0], y=at[1])
        found = {}
        for net in cell.circuit.nets:
            for level in (2, 3):
                for shape in cell.layout.filter_polygons(net=net, mask=lay.PIN[level].mask, split=True):
                    bounds = shape.shape.bounds
                    found.setdefault(net.name, []).append(
                        (level, bounds.left + at[0], bounds.bottom + at[1], bounds.right + at[0], bounds.top + at[1]))
        self.pins[name] = found
        bounds = cell.layout.boundary
        return (at[0], at[1], at[0] + bounds.right, at[1] + bounds.top)

    def pin(self, block, net, level=3):
        boxes = [box for box in self.pins[block][net] if box[0] == level]
        if len(boxes) != 1:
            raise ValueError(f"{block} has {len(boxes)} pins of {net} on Metal{level}")
        return boxes[0][1:]

    def rail(self, block, net, y_of_pin=True):
        """Centre y and x extent of a block's Metal2 supply pin."""
        left, bottom, right, top = self.pin(block, net, level=2)
        return (bottom + top) / 2, left, right

    def into_pin(self, block, port, net, x):
        """Metal3 from a Metal4 track at x into a block's edge pin, with the via onto the track."""
        left, bottom, right, top = self.pin(block, port)
        y = round((bottom + top) / 2, 4)
        edge = left if x < left else right
        self.draw.wire(net, lay.METAL[3], rect(min(x, edge), bottom, max(x, edge), top))
        self.draw.via(net, 3, x, y)
        return y

    # output devices

    def output(self, names, at):
        """Output transistors in one row inside one ring pair: sources down to the inner ring, drains out
        on Metal2 below the rings, and each device's gates on a poly bar of its own above the fingers.
        A device whose gate is on the inner ring's net has its bar tied to the ring."""
        devices = {name: OUT_DEVICES[name] for name in names}
        device = devices[names[0]]
        fingers = lay.chain(sum(((name,) * devices[name].fingers for name in names), ()), devices)
        lay.instantiate(self.draw.circuit, self.nets, [fingers], devices, {"n": "vss", "p": "vddio"})
        columns = lay.place_fingers(fingers, at[0])
        w = fingers[0].w
        bottom, top = at[1], at[1] + w
        for finger in fingers:
            self.draw.layouter.place(self.draw.circuit.instances[finger.name], x=finger.x, y=bottom + w / 2, sd_width=lay.SD_WIDTH)

        # a poly bar with its contacts above each device's fingers
        bar = (top + 0.30, top + 0.66)
        bars = {}
        for name in names:
            own = [finger for finger in fingers if lay.owner(finger, devices) == name]
            gate = devices[name].gate
            left, right = own[0].x - own[0].l / 2, own[-1].x + own[-1].l / 2
            for finger in own:
                self.draw.wire(gate, lay.POLY, rect(finger.x - finger.l / 2, bottom - 0.18, finger.x + finger.l / 2, bar[1]))
                self.draw.shape(lay.CONT, rect(finger.x - 0.08, sum(bar) / 2 - 0.08, finger.x + 0.08, sum(bar) / 2 + 0.08), gate)
            self.draw.wire(gate, lay.POLY, rect(left, bar[0], right, bar[1]))
            self.draw.wire(gate, lay.METAL[1], rect(left, bar[0], right, bar[1]))
            bars[name] = (left, bar[0], right, bar[1])
        first = fingers[0]

        # contact columns, sources down to the inner ring, drains up Via1 onto Metal2
        region = (round(first.x - first.l / 2 - lay.SD_WIDTH, 4), bottom, lay.fingers_right(fingers), bar[1])
        inner, outer = lay.ring_boxes(region)
        rows = int((w - 2 * 0.07 - lay.RING_CONTACT) / 0.34 + 1e-6) + 1
        drains = []
        for column in columns:
            for index in range(rows):
                cy = bottom + w / 2 + (index - (rows - 1) / 2) * 0.34
                self.draw.shape(lay.CONT, rect(column.x - 0.08, cy - 0.08, column.x + 0.08, cy + 0.08), column.net)
            strip_top = bottom + w / 2 + (rows * 0.34 - 0.18) / 2 + 0.05
            if column.net == device.source:
                self.draw.wire(column.net, lay.METAL[1], rect(column.x - 0.13, inner[1], column.x + 0.13, strip_top))
            else:
                self.draw.wire(column.net, lay.METAL[1], rect(column.x - 0.13, bottom + 0.02, column.x + 0.13, strip_top))
                count = int((w - 0.6) / 0.5) + 1
                for index in range(count):
                    self.draw.via(column.net, 1, column.x, round(bottom + w / 2 + (index - (count - 1) / 2) * 0.5, 3))
                drains.append(column.x)

        # rings, well, implant and oxide
        half = lay.RING_WIDTH / 2
        if device.kind == "n":
            self.draw.ring("vss", inner, "p")
            self.draw.ring("vddio", outer, "n", well_net="vddio")
        else:
            self.draw.ring("vddio", inner, "n", well_net="vddio")
            self.draw.ring("vss", outer, "p")
            margin = half + lay.WELL_MARGIN
            self.draw.wire("vddio", lay.NWELL, rect(inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin))
            self.draw.shape(lay.PSD, rect(region[0] - lay.PSD_MARGIN, bottom - 0.4, region[2] + lay.PSD_MARGIN, top + 0.18))
        box = (outer[0] - half, outer[1] - half, outer[2] + half, outer[3] + half)
        margin = lay.OXIDE_MARGIN
        self.draw.shape(lay.OXIDE, rect(box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin))
        ring_net = "vss" if device.kind == "n" else "vddio"
        for name, (left, _, right, bar_top) in bars.items():
            if devices[name].gate == ring_net:
                self.draw.wire(ring_net, lay.METAL[1], rect(left, bar_top - 0.1, right, inner[3]))
        return dict(drains=drains, inner=inner, outer=outer, bar=bars[names[0]], bottom=bottom, drain_top=top - 0.25)


def build():
    from . import bp_level_up, bp_nonoverlap

    cell = lay.new_cell("bp_pad_out_standard")
    circuit = cell.new_circuit()
    nets = {name: circuit.new_net(name=name, external=name in PORT_NAMES) for name in PORT_NAMES + list(INTERNAL)}
    pad = Pad(cell, nets)
    draw = pad.draw
    frame.draw(draw.layout, nets, pins=("c2p", "c2p_en"))

    # blocks
    shifter = bp_level_up.build()
    pad.place("XLS_P", shifter, SHIFT_P_AT, {"a": "a_p", "rst": "det", "y": "y_p", "y_n": "p",
                                              "vddio": "vddio", "vdd": "vdd", "vss": "vss"})
    shift_n_at = (SHIFT_P_AT[0] + shifter.layout.boundary.right + SHIFT_GAP, SHIFT_P_AT[1])
    gap = dict(GAP, **{net: round(SHIFT_P_AT[0] + shifter.layout.boundary.right + offset, 3)
                       for net, offset in SHIFT_TRACKS.items()})
    pad.place("XLS_N", shifter, shift_n_at, {"a": "a_n", "rst": "det", "y": "n", "y_n": "y_n",
                                              "vddio": "vddio", "vdd": "vdd", "vss": "vss"})
    pad.place("XNOV", bp_nonoverlap.build(), NONOVERLAP_AT, {"p": "p", "n": "n", "pg": "pg_pre", "ng": "ng_pre",
                                                             "vddio": "vddio", "vss": "vss"})
    drive_box = pad.place("XDRIVE", lay.build_block(DRIVE), DRIVE_AT, DRIVE.ports)
    detect_box = pad.place("XDETECT", lay.build_block(DETECT), DETECT_AT, DETECT.ports)

    # LV gating row
    lv = {}
    for name, kind, x in LV_CELLS:
        lv_cell = kit.stdcelllib.cells[kind]
        inst = circuit.instantiate(lv_cell, name=name)
        lv[name] = (x, lv_cell)
        draw.layouter.place(inst, x=x, y=LV_Y)
        wiring = {port: net for port, (_, net) in LV_PINS.get(name, {}).items()}
        for port, net in list(wiring.items()) + [("vdd", "vdd"), ("vss", "vss")]:
            nets[net].childports += inst.ports[port]

    # output pair with the protection devices in its rings
    n_out = pad.output(("XN_OUT", "XN_ESD"), N_OUT_AT)
    p_out = pad.output(("XP_OUT", "XP_ESD"), P_OUT_AT)

    _supplies(pad, n_out, p_out, drive_box, detect_box)
    _pad_net(pad, n_out, p_out)
    _signals(pad, n_out, p_out, lv, gap)
    _mims(pad)

    boundary = rect(0.0, 0.0, template.PAD_WIDTH, template.PAD_HEIGHT)
    draw.layout.boundary = boundary
    return cell


def _supplies(pad, n_out, p_out, drive_box, detect_box):
    draw = pad.draw
    half = lay.RING_WIDTH / 2

    # Metal5 spines, landed on every band of their net
    spines = (("vss", VSS_SPINE, 4.0, 178.0), ("vddio", VDDIO_SPINE, 10.0, 147.2))
    for net, (left, right), low, high in spines:
        draw.wire(net, lay.METAL[5] if 5 in lay.METAL else PRIMS["Metal5"], rect(left, low, right, high))
        for band in template.bands("TopMetal1"):
            if band.net == net:
                bottom, top = max(band.bottom + 0.5, low), min(band.top - 0.5, high)
                if top - bottom > 2:
                    pad.stack(net, 5, 6, (left, bottom, right, top))

    # shifters: vss rails into their band, vdd pieces into theirs, vddio rails onto a Metal5 bus
    for name in ("XLS_P", "XLS_N"):
        y, left, right = pad.rail(name, "vss")
        x0 = pad.pins[name]["a"][0][1]
        pad.to_band("vss", 2, x0 + 14.0, y, 2.0, 0.52)
        y, left, right = pad.rail(name, "vdd")
        pad.stack("vdd", 2, 3, (left, y - 0.26, right, y + 0.26))
        pad.to_band("vdd", 3, left + TOP_PAD / 2 - 0.1, y, 1.0, 0.52)
        y, left, right = pad.rail(name, "vddio")
        x = right + 4.0
        pad.stack("vddio", 2, 4, (x - 0.5, y - 0.26, x + 0.5, y + 0.26))
        pad.line("vddio", 4, x, y, x, VDDIO_BUS_Y, width=0.6)
        pad.vias("vddio", 4, 5, x, VDDIO_BUS_Y)
    x_start = pad.rail("XLS_P", "vddio")[2] + 4.0
    draw.wire("vddio", PRIMS["Metal5"], rect(x_start - 0.3, VDDIO_BUS_Y - 0.3, VDDIO_SPINE[1], VDDIO_BUS_Y + 0.3))

    # logic row: vddio rails into their band, vss rails along Metal2 to the spine
    for name in ("XNOV", "XDRIVE"):
        y, left, right = pad.rail(name, "vddio")
        pad.to_band("vddio", 2, left + 10.0, y, 2.0, 0.52)
    y, left, _ = pad.rail("XNOV", "vss")
    right = drive_box[0] + 1.0
    draw.wire("vss", lay.METAL[2], rect(VSS_SPINE[0], y - 0.26, right, y + 0.26))
    pad.to_spine("vss", y, VSS_SPINE)

    # detector: vss to the left spine, vddio on Metal3 to the right spine
    y, left, _ = pad.rail("XDETECT", "vss")
    draw.wire("vss", lay.METAL[2], rect(VSS_SPINE[0], y - 0.26, left + 0.5, y + 0.26))
    pad.to_spine("vss", y, VSS_SPINE)
    y, left, right = pad.rail("XDETECT", "vddio")
    x = detect_box[2] - 4.0
    draw.via("vddio", 2, x, y)
    draw.wire("vddio", lay.METAL[3], rect(x - 0.15, y - 0.26, VDDIO_SPINE[1], y + 0.26))
    pad.stack("vddio", 3, 5, (VDDIO_SPINE[0], y - 0.26, VDDIO_SPINE[1], y + 0.26))
    gate_y = pad.into_pin("XDETECT", "vddio", "vddio", LEAK_GATE_X)
    pad.line("vddio", 4, LEAK_GATE_X, gate_y, LEAK_GATE_X, y)
    draw.via("vddio", 3, LEAK_GATE_X, y)

    # output NMOS: inner ring into the vss band, outer ring along Metal2 to the vddio spine
    inner, outer = n_out["inner"], n_out["outer"]
    pad.stack("vss", 1, 2, (inner[0] - half, 8.0, inner[0] + half, 14.0))
    pad.stack("vss", 2, 6, (inner[0] - half, 8.0, inner[0] + half, 14.0), top=TOP_PAD)
    y = outer[3]
    pad.stack("vddio", 1, 2, (outer[2] - half, y - half, outer[2] + half, y + half))
    draw.wire("vddio", lay.METAL[2], rect(outer[2] - half, y - half, VDDIO_SPINE[1], y + half))
    pad.to_spine("vddio", y, VDDIO_SPINE)

    # output PMOS: inner ring into the vddio band, outer ring to the vss spine
    inner, outer = p_out["inner"], p_out["outer"]
    pad.stack("vddio", 1, 2, (inner[0] - half, 67.0, inner[0] + half, 71.0))
    pad.stack("vddio", 2, 6, (inner[0] - half, 67.0, inner[0] + half, 71.0), top=TOP_PAD)
    y = (outer[1] + outer[3]) / 2
    pad.stack("vss", 1, 2, (outer[0] - half, y - 1.0, outer[0] + half, y + 1.0))
    draw.wire("vss", lay.METAL[2], rect(VSS_SPINE[0], y - 0.26, outer[0] + half, y + 0.26))
    pad.to_spine("vss", y, VSS_SPINE)

    # LV row: vdd rail into its band, vss rail to the spine, both on Metal1 left of the row
    x_left = LV_CELLS[0][2]
    rail = 0.56
    draw.wire("vss", lay.METAL[1], rect(9.0, LV_Y, x_left + 0.4, LV_Y + 2 * rail))
    draw.wire("vdd", lay.METAL[1], rect(9.0, LV_Y + 5.31 - 2 * rail, x_left + 0.4, LV_Y + 5.31))
    pad.stack("vss", 1, 2, (9.0, LV_Y + 0.2, 10.5, LV_Y + 2 * rail - 0.2))
    draw.wire("vss", lay.METAL[2], rect(VSS_SPINE[0], LV_Y + rail - 0.26, 10.5, LV_Y + rail + 0.26))
    pad.to_spine("vss", LV_Y + rail, VSS_SPINE)
    pad.stack("vdd", 1, 2, (9.0, LV_Y + 5.31 - 2 * rail + 0.2, 10.6, LV_Y + 5.31 - 0.2))
    pad.to_band("vdd", 2, 9.8, LV_Y + 5.31 - rail, 1.6, 0.72)


def _pad_net(pad, n_out, p_out):
    draw = pad.draw
    stub_top = template.KIT_STUB[3]

    # NMOS drains straight down into the stub on Metal2
    for x in n_out["drains"]:
        draw.wire("pad", lay.METAL[2], rect(x - 0.145, stub_top - 0.5, x + 0.145, n_out["drain_top"]))

    # PMOS drains onto a Metal2 bar under the PMOS, then a Metal4 and Metal5 bus to the stub
    bar = (55.8, 56.8)
    for x in p_out["drains"]:
        draw.wire("pad", lay.METAL[2], rect(x - 0.145, bar[0], x + 0.145, p_out["drain_top"]))
    draw.wire("pad", lay.METAL[2], rect(p_out["drains"][0] - 0.145, bar[0], p_out["drains"][-1] + 0.145, bar[1]))
    left, right = PAD_BUS
    pad.stack("pad", 2, 5, (left, bar[0], right, bar[1]))
    draw.wire("pad", lay.METAL[4], rect(left, 1.0, right, bar[1]))
    draw.wire("pad", PRIMS["Metal5"], rect(left, 1.0, right, bar[1]))
    pad.stack("pad", 4, 5, (left, 20.0, right, 22.0))


def _signals(pad, n_out, p_out, lv, gap):
    draw = pad.draw

    # core pins down to the LV row, Metal3 lines across it
    lines = {"c2p": 159.0, "c2p_en": 158.2, "c2p_n": 157.4}
    for name in ("c2p", "c2p_en"):
        x = template.KIT_PIN_LEFT[name] + template.KIT_PIN_WIDTH / 2
        draw.wire(name, lay.METAL[2], rect(x - 0.145, lines[name] - 0.145, x + 0.145, template.PAD_HEIGHT - 1.0))
        draw.via(name, 2, x, lines[name])
    pins = {(name, offset): net for name, ports in LV_PINS.items() for offset, net in ports.values() if net in lines}
    ends = {name: [template.KIT_PIN_LEFT.get(name, 0) + template.KIT_PIN_WIDTH / 2] if name in template.KIT_PIN_LEFT else []
            for name in lines}
    pin_y = LV_Y + 3.2
    for (name, offset), net in pins.items():
        x = lv[name][0] + offset
        pad.pin_via(net, x, pin_y)
        draw.wire(net, lay.METAL[2], rect(x - 0.1, pin_y, x + 0.1, lines[net]))
        draw.via(net, 2, x, lines[net])
        ends[net].append(x)
    for net, y in lines.items():
        draw.wire(net, lay.METAL[3], rect(min(ends[net]) - 0.1, y - 0.1, max(ends[net]) + 0.1, y + 0.1))

    # a_p and a_n out of the AND gates, over the shifters on Metal5, into the shifters' a pins
    for gate, net, track in (("XAND_P", "a_p", LEFT["a_p"]), ("XAND_N", "a_n", gap["a_n"])):
        x = lv[gate][0] + LV_PINS[gate]["q"][0]
        y = ROW_LINES[net]
        pad.pin_via(net, x, LV_Y + 2.0)
        draw.wire(net, lay.METAL[2], rect(x - 0.1, y, x + 0.1, LV_Y + 2.0))
        pad.vias(net, 2, 5, x, y)
        pad.line(net, 5, x, y, track, y)
        pad.vias(net, 4, 5, track, y)
        block = "XLS_P" if net == "a_p" else "XLS_N"
        pin_y = pad.into_pin(block, "a", net, track)
        pad.line(net, 4, track, pin_y, track, y)

    # det: detector up the right side, across between the rows, into both rst pins and the drive block
    y = ROW_LINES["det"]
    det_y = pad.into_pin("XDETECT", "det", "det", RIGHT["det"])
    pad.line("det", 4, RIGHT["det"], det_y, RIGHT["det"], y)
    pad.vias("det", 4, 5, RIGHT["det"], y)
    pad.line("det", 5, LEFT["det"], y, RIGHT["det"], y)
    for block, port, x in (("XLS_P", "rst", LEFT["det"]), ("XLS_N", "rst", gap["det_shift"]), ("XDRIVE", "det", GAP["det_drive"])):
        pin_y = pad.into_pin(block, port, "det", x)
        pad.vias("det", 4, 5, x, y)
        pad.line("det", 4, x, pin_y, x, y)

    # shifter outputs down into the non-overlap leaf
    for block, port, net, out_x, in_x in (("XLS_P", "y_n", "p", gap["p"], LEFT["p"]), ("XLS_N", "y", "n", RIGHT["n"], LEFT["n"])):
        y = ROW_LINES[net]
        top = pad.into_pin(block, port, net, out_x)
        pad.line(net, 4, out_x, top, out_x, y)
        pad.vias(net, 4, 5, out_x, y)
        pad.line(net, 5, in_x, y, out_x, y)
        pad.vias(net, 4, 5, in_x, y)
        bottom = pad.into_pin("XNOV", net, net, in_x)
        pad.line(net, 4, in_x, bottom, in_x, y)

    # non-overlap outputs into the drive block, across the gap between them
    for port, net, x in (("pg", "pg_pre", GAP["pg"]), ("ng", "ng_pre", GAP["ng"])):
        low = pad.into_pin("XNOV", port, net, x)
        high = pad.into_pin("XDRIVE", net, net, x)
        pad.line(net, 4, x, low, x, high)

    # output gates down the right side into the gate bars of the output pair
    for net, out in (("pg", p_out), ("ng", n_out)):
        x = RIGHT[net]
        top = pad.into_pin("XDRIVE", net, net, x)
        left, bottom, right, bar_top = out["bar"]
        y = round((bottom + bar_top) / 2, 3)
        exit_x = out["outer"][2] + 1.2
        draw.via(net, 1, right - 0.3, y)
        draw.wire(net, lay.METAL[2], rect(right - 0.45, y - 0.145, exit_x + 0.145, y + 0.145))
        draw.via(net, 2, exit_x, y)
        draw.wire(net, lay.METAL[3], rect(exit_x - 0.145, y - 0.15, x, y + 0.15))
        draw.via(net, 3, x, y)
        pad.line(net, 4, x, y, x, top)

    # det_n up the right side into the drive block, store up to its MIM
    x = RIGHT["det_n"]
    low = pad.into_pin("XDETECT", "det_n", "det_n", x)
    high = pad.into_pin("XDRIVE", "det_n", "det_n", x)
    pad.line("det_n", 4, x, low, x, high)
    low = pad.into_pin("XDETECT", "store", "store", STORE_X)
    pad.line("store", 4, STORE_X, low, STORE_X, mim_strap_y("store") + 0.5)

    # vdd from its band down the left side into the detector
    x = LEFT["vdd"]
    pad.to_band("vdd", 4, x + 0.8, 155.0, TOP_PAD, TOP_PAD)
    bottom = pad.into_pin("XDETECT", "vdd", "vdd", x)
    pad.line("vdd", 4, x, bottom, x, 155.0)


def mim_strap_y(net):
    left, bottom, right, top = MIMS[net]
    return (bottom + top) / 2


def _mims(pad):
    """Metal5 bottom plates of the MIMs, each strapped onto its Metal4 track with three Via4 cuts."""
    grow = MIM_ENCLOSURE
    metal5 = PRIMS["Metal5"]
    for net, x in (("det", RIGHT["det"]), ("store", STORE_X)):
        left, bottom, right, top = MIMS[net]
        pad.draw.wire(net, metal5, rect(left - grow, bottom - grow, right + grow, top + grow))
        y = mim_strap_y(net)
        pad.draw.wire(net, metal5, rect(right, y - 0.8, x + STRAP / 2, y + 0.8))
        for offset in (-0.5, 0.0, 0.5):
            pad.vias(net, 4, 5, x, y + offset)


def _cut_starts(low, high):
    """Lower edges of a row of Vmim cuts, centred between low and high."""
    pitch = VMIM_SIZE + VMIM_SPACE
    count = int((high - low - 2 * VMIM_ENCLOSURE + VMIM_SPACE) / pitch + 1e-6)
    start = low + round((high - low - count * pitch + VMIM_SPACE) / 2 / GRID) * GRID
    return [round(start + index * pitch, 3) for index in range(count)]


def klayout_shapes(layout, top):
    """The MIM and Vmim layers of the detector's MIMs, which PDKMaster cannot draw."""
    cuts = top.shapes(layout.layer(*VMIM_LAYER))
    for left, bottom, right, top_edge in MIMS.values():
        top.shapes(layout.layer(*MIM_LAYER)).insert(db.DBox(left, bottom, right, top_edge))
        for x in _cut_starts(left, right):
            for y in _cut_starts(bottom, top_edge):
                cuts.insert(db.DBox(x, y, x + VMIM_SIZE, y + VMIM_SIZE))


# zones of the frame as this pad uses them: name, bottom and top y (um), what they hold
ZONES = (
    ("driver", 3.0, 84.0, "output NMOS with the gate-grounded NMOS next to the stub, the vdd detector, "
                          "output PMOS with the gate-tied PMOS and the detector's store MIM over it"),
    ("HV logic", 84.0, 149.0, "bp_nonoverlap and the gate drivers with the detector's det MIM over them, "
                              "then both bp_level_up"),
    ("LV logic", 149.0, 177.0, "the gating of c2p with c2p_en (c4m-flexcell and2_x1, inv_x1 and tie)"),
)


def drain_junction(device):
    """Area and perimeter of a device's drain diffusion: an even finger count puts every drain between two gates."""
    finger = device.w / device.fingers
    stripes = device.fingers // 2
    return stripes * finger * DRAIN_STRIPE, stripes * 2 * (finger + DRAIN_STRIPE)


def notes():
    """Paragraphs and a table for the datasheet: the output pair's widths and the zones."""
    n_out, p_out = OUT_DEVICES["XN_OUT"], OUT_DEVICES["XP_OUT"]
    lines = [
        f"The output NMOS is {n_out.w:g} um wide ({n_out.fingers} fingers of {n_out.w / n_out.fingers:g} um) "
        f"and the output PMOS {p_out.w:g} um ({p_out.fingers} fingers of {p_out.w / p_out.fingers:g} um), both sg13_hv at "
        f"L = {n_out.l:g} um with their gates driven to vddio. The schematic sizing study "
        "(doc/reports/output_pair_sizing.txt) found that 70 um of NMOS and 210 um of PMOS just hold VOL and "
        "vddio less VOH at 0.4 V with 3 mA at slow_1p08V_1p60V_125C, so the NMOS takes half as much again. "
        "The PMOS was widened past the 315 um that the study recommends, so that the rising delay into "
        "30 pF at typ_1p20V_3p30V_25C comes under that of the kit's sg13g2_IOPadTriOut30mA on the same "
        "bench (see Beside the kit's pads).",
        "",
        "Each output gate is driven by two sg13_hv inverters. The first is 20/10 um (PMOS/NMOS), the load "
        "that bp_nonoverlap is characterised into. The second is 60/30 um for the PMOS gate and 24/12 um "
        "for the NMOS gate. While det is high, an 8 um PMOS holds the P-gate driver's input high and an "
        "8 um NMOS holds the N-gate driver's input low, so the drivers themselves keep both output "
        "transistors off while vddio rises, and a 2 um NMOS holds the NMOS gate low as well.",
        "",
        "The vdd detector draws no current once vdd is up beyond the leakage of off devices. Two sg13_hv "
        "NMOS in series, with vdd on their gates, pull the sense node low. While vdd is missing, a fill "
        "chain charges an 18 by 18 um MIM (the store) and holds sense high through a PMOS whose gate is "
        "on vdd. Once vdd is up the fill chain is off and the store settles about a PMOS threshold above "
        "vdd. As vdd falls that PMOS passes the stored charge into sense, and a 10 um PMOS held off by "
        "its gate leaks into sense more than the sense pair leaks out once vdd is gone, so the detector "
        "has one stable state without vdd. A second 18 by 18 um MIM from det to vddio lets det follow "
        "vddio from 0 V. doc/reports/vdd_detect_sizing.txt gives the trip points and currents.",
        "",
        "The primary protection consists of the drain junctions of two gate-tied sg13_hv devices drawn "
        "in the output transistors' guard rings, because the kit's dantenna and dpantenna models stop "
        "ngspice at the 125 C corners. The table gives the drain diffusion of each as drawn, which is "
        "what the extraction passes to the models.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Junction",
        "     - W/L (um)",
        "     - Drain area (um2)",
        "     - Drain perimeter (um)",
    ]
    for name, junction in (("XN_ESD", "n+ to the substrate (pad to vss)"), ("XP_ESD", "p+ to the vddio NWell (pad to vddio)")):
        device = OUT_DEVICES[name]
        area, perimeter = drain_junction(device)
        lines += [f"   * - {name}", f"     - {junction}", f"     - {device.w:g}/{device.l:g}",
                  f"     - {area:.1f}", f"     - {perimeter:.1f}"]
    lines += [
        "",
        "The frame's bands, pins, stub and keep-outs are the template's. The pad moves the boundaries "
        "between its zones as follows.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Zone",
        "     - y (um)",
        "     - Area (um2)",
        "     - Holds",
    ]
    for name, bottom, top, holds in ZONES:
        lines += [f"   * - {name}", f"     - {bottom:g} to {top:g}",
                  f"     - {template.PAD_WIDTH * (top - bottom):,.0f}", f"     - {holds}"]
    return lines


def spec_conditions():
    return [
        "The power-up rows hold c2p_en low and tie the pad to vddio/2 through 10 kOhm. For the pad current,",
        "vddio ramps from 0 V in 10 us and in 1 ms, and for the gate overdrive in 100 ns, with vdd at 0 V.",
        "For the pad movement, vdd ramps up and down in 10 us and in 1 ms with vddio up.",
    ]
