"""Drawing helpers on PDKMaster for the HV leaves: MOS columns and stacks, double guard rings, wires and pins."""
import math
from collections import namedtuple
from dataclasses import dataclass, field

from pdkmaster.design import factory as pdk_factory, library as pdk_library
from pdkmaster.technology import geometry as geo

from c4m.pdk import ihpsg13g2 as kit

PRIMS = kit.tech.primitives
ACTIV = PRIMS["Activ"]
POLY = PRIMS["GatPoly"]
CONT = PRIMS["Cont"]
NWELL = PRIMS["NWell"]
PSD = PRIMS["pSD"]
OXIDE = PRIMS["ThickGateOx"]
METAL = {n: PRIMS[f"Metal{n}"] for n in range(1, 6)}
PIN = {n: PRIMS[f"Metal{n}.pin"] for n in range(1, 6)}
VIA = {1: PRIMS["Via1"], 2: PRIMS["Via2"], 3: PRIMS["Via3"], 4: PRIMS["Via4"]}
BOUNDARY = PRIMS["prBoundary"]
HV_NMOS = PRIMS["sg13g2_hv_nmos"]
HV_PMOS = PRIMS["sg13g2_hv_pmos"]

GRID = 0.005

# guard rings
RING_WIDTH = 0.52
RING_CONTACT = 0.16
RING_PITCH = 0.36
WELL_MARGIN = 0.62
RING_CLEARANCE = 0.60
PSD_MARGIN = 0.18
OUTER_STEP = 1.80
OXIDE_MARGIN = 0.70

# MOS columns
SD_WIDTH = 0.34
CONTACT_OFFSET = 0.19
PAD_OFFSET = 0.40
PAD_HALF = 0.145
DEVICE_GAP = 0.40
STRIP = 0.20
MIN_STRIP = 0.35
SUPPLY_NETS = ("vss", "vddio")

# metal
M2_WIDTH = 0.20
VIA_PAD = 0.29
RAIL = 0.52
TAP_CLEARANCE = round(VIA_PAD + METAL[2].min_space, 3)
# a gate at least this long takes its via over its own poly, a tap's clearance from its drain
LONG_GATE = 1.2

# one row of a leaf's device table; w is the total over all fingers
Mos = namedtuple("Mos", "kind w l fingers drain gate source")


def snap(value, up=True):
    steps = value / GRID
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * GRID, 3)


def rect(left, bottom, right, top):
    return geo.Rect(left=round(left, 4), bottom=round(bottom, 4), right=round(right, 4), top=round(top, 4))


def new_cell(name):
    library = pdk_library.Library(name="bridgepads", tech=kit.tech)
    factory = pdk_factory.CellFactory(lib=library, cktfab=kit.cktfab, layoutfab=kit.layoutfab)
    return factory.new_cell(name=name)


@dataclass
class Device:
    """One single-finger transistor; source on the ring side, gate and drain toward the centre."""
    name: str
    kind: str
    w: float
    l: float
    source: str
    gate: str
    drain: str
    bulk: str
    x: float = 0.0
    placed: dict = field(default_factory=dict)

    @property
    def source_x(self):
        return self.x - self.l / 2 - CONTACT_OFFSET

    @property
    def drain_x(self):
        return self.x + self.l / 2 + CONTACT_OFFSET


@dataclass
class Finger:
    """One gate of a stack, with the nets of the diffusions left and right of it."""
    name: str
    gate: str
    w: float
    l: float
    left: str
    right: str
    x: float = 0.0
    columns: tuple = ()


@dataclass
class Column:
    """A diffusion between or beside gates, contacted on one column."""
    net: str
    x: float
    w: float
    strip: tuple = ()


def place_fingers(fingers, left):
    """Set each finger's gate x from the left Activ edge and return the diffusion columns.

    Neighbours of equal width whose facing nets agree share one diffusion, others sit DEVICE_GAP apart.
    Each finger gets .columns, the indices of its left and right column.
    """
    columns = []
    previous = None
    for finger in fingers:
        if previous is None:
            finger.x = round(left + SD_WIDTH + finger.l / 2, 4)
            columns.append(Column(finger.left, round(finger.x - finger.l / 2 - CONTACT_OFFSET, 4), finger.w))
        elif previous.w == finger.w and previous.right == finger.left:
            shared = round(previous.x + previous.l / 2 + CONTACT_OFFSET, 4)
            columns.append(Column(finger.left, shared, finger.w))
            finger.x = round(shared + CONTACT_OFFSET + finger.l / 2, 4)
        else:
            columns.append(Column(previous.right, round(previous.x + previous.l / 2 + CONTACT_OFFSET, 4), previous.w))
            left = previous.x + previous.l / 2 + SD_WIDTH + DEVICE_GAP
            finger.x = round(left + SD_WIDTH + finger.l / 2, 4)
            columns.append(Column(finger.left, round(finger.x - finger.l / 2 - CONTACT_OFFSET, 4), finger.w))
        finger.columns = (len(columns) - 1, len(columns))
        previous = finger
    columns.append(Column(previous.right, round(previous.x + previous.l / 2 + CONTACT_OFFSET, 4), previous.w))
    return columns


def fingers_right(fingers):
    last = fingers[-1]
    return round(last.x + last.l / 2 + SD_WIDTH, 4)


def owner(finger, devices):
    """Device of a finger; the fingers of a multi-finger device are numbered name_0, name_1 and on."""
    return finger.name if finger.name in devices else finger.name.rsplit("_", 1)[0]


def chain(group, devices, used=None):
    """Fingers of a group with each one's source and drain sides chosen so that neighbours share a net.

    used counts the fingers already named per device, for a device that spans several groups.
    """
    used = {} if used is None else used
    plain = []
    for name in group:
        device = devices[name]
        index = used.get(name, 0)
        used[name] = index + 1
        label = f"{name}_{index}" if device.fingers > 1 else name
        plain.append((label, device))

    def arrange(position, left):
        if position == len(plain):
            return []
        label, device = plain[position]
        for sides in ((device.source, device.drain), (device.drain, device.source)):
            if left is not None and sides[0] != left:
                continue
            rest = arrange(position + 1, sides[1])
            if rest is not None:
                return [Finger(label, device.gate, round(device.w / device.fingers, 4), device.l, *sides)] + rest
        return None

    fingers = arrange(0, None)
    if fingers is None:
        raise ValueError(f"group {' '.join(group)}: neighbours share no diffusion net")
    return fingers


def instantiate(circuit, nets, groups, devices, bulk):
    """Put every finger of the groups in the circuit, on its nets and on the bulk of its kind."""
    counted = {}
    for fingers in groups:
        for finger in fingers:
            name = owner(finger, devices)
            counted[name] = counted.get(name, 0) + 1
            device = devices[name]
            prim = HV_NMOS if device.kind == "n" else HV_PMOS
            instance = circuit.instantiate(prim, name=finger.name, w=finger.w, l=finger.l)
            nets[finger.left].childports += instance.ports["sourcedrain1"]
            nets[finger.right].childports += instance.ports["sourcedrain2"]
            nets[finger.gate].childports += instance.ports["gate"]
            nets[bulk[device.kind]].childports += instance.ports["bulk"]
    wrong = sorted(name for name, device in devices.items() if counted.get(name) != device.fingers)
    if wrong:
        raise ValueError(f"floor plan places the wrong number of fingers of {', '.join(wrong)}")


def place_row(groups):
    """Place the groups left to right from x = 0, DEVICE_GAP apart; return each one's fingers and columns."""
    placed = []
    left = 0.0
    for fingers in groups:
        placed.append((fingers, place_fingers(fingers, left)))
        left = fingers_right(fingers) + DEVICE_GAP
    return placed


def tied_nets(groups, internal):
    """Internal diffusion nets that reach no gate: they stay under their group."""
    gates = {finger.gate for fingers in groups for finger in fingers}
    return {net for fingers in groups for finger in fingers for net in (finger.left, finger.right)
            if net in internal and net not in gates}


def track_order(taps, preferred):
    """Track order, bottom to top, in which an NMOS tap always ends below a PMOS tap of another net beside it.

    taps are (x, y, net, side) with side "n" or "p"; ties go to the order of preferred.
    """
    nets = {net for _, _, net, _ in taps}
    unknown = nets - set(preferred)
    if unknown:
        raise ValueError(f"no track for {', '.join(sorted(unknown))}")
    below = {net: set() for net in nets}
    for x, _, net, side in taps:
        if side != "n":
            continue
        for other_x, _, other, other_side in taps:
            if other_side == "p" and other != net and abs(other_x - x) < TAP_CLEARANCE - 1e-6:
                below[other].add(net)

    order = []
    waiting = [net for net in preferred if net in nets]
    while waiting:
        ready = [net for net in waiting if below[net] <= set(order)]
        if not ready:
            raise ValueError(f"taps of {', '.join(waiting)} cross each other whatever the track order")
        order.append(ready[0])
        waiting.remove(ready[0])
    return order


def track_plan(taps, preferred, p_edge, pitch, margin):
    """Metal3 track of each tapped net, spread evenly between the NMOS and PMOS gate pads, and the tap bridges."""
    order = track_order(taps, preferred)
    low_pad, high_pad = PAD_OFFSET, p_edge - PAD_OFFSET
    middle = (low_pad + high_pad) / 2
    tracks = {net: snap(middle + (index - (len(order) - 1) / 2) * pitch) for index, net in enumerate(order)}
    if min(tracks.values()) < low_pad + margin - 1e-6 or max(tracks.values()) > high_pad - margin + 1e-6:
        raise ValueError(f"{len(order)} tracks do not fit between the gate pads")
    return order, tracks, tap_bridges(taps, tracks)


def tap_bridges(taps, tracks):
    """Check that the Metal2 lines from taps to their tracks keep their spacing.

    Returns the pairs of taps of one net that come too close, as (net, left x, right x), to be
    bridged at their track.
    """
    half = VIA_PAD / 2
    space = METAL[2].min_space
    spans = [(x, min(y, tracks[net]) - half, max(y, tracks[net]) + half, net) for x, y, net, _ in taps]
    bridges = []
    for index, (x, low, high, net) in enumerate(spans):
        for other_x, other_low, other_high, other in spans[index + 1:]:
            if abs(other_x - x) >= TAP_CLEARANCE - 1e-6 or other_x == x:
                continue
            if net == other:
                bridges.append((net, min(x, other_x), max(x, other_x)))
            elif low < other_high + space - 1e-6 and other_low < high + space - 1e-6:
                raise ValueError(f"{net} and {other} taps collide at x = {x:.3f}")
    return bridges


def ring_boxes(region):
    """Inner and outer ring centre lines around a device region, each side a whole number of pitches."""
    left, bottom, right, top = region
    offset = RING_CLEARANCE + RING_WIDTH / 2
    inner_left, inner_bottom = left - offset, bottom - offset
    inner_right = inner_left + ring_size(right + offset - inner_left)
    inner_top = inner_bottom + ring_size(top + offset - inner_bottom)
    inner = (inner_left, inner_bottom, inner_right, inner_top)
    step = OUTER_STEP
    outer = (inner_left - step, inner_bottom - step, inner_right + step, inner_top + step)
    return inner, outer


class Drawer:
    def __init__(self, cell, nets):
        self.cell = cell
        self.circuit = cell.circuit
        self.layouter = cell.new_circuitlayouter()
        self.layout = self.layouter.layout
        self.nets = nets

    def net(self, name):
        return self.nets[name]

    def shape(self, layer, box, net=None):
        self.layout.add_shape(layer=layer, net=None if net is None else self.net(net), shape=box)

    def wire(self, net, layer, box):
        self.shape(layer, box, net)

    def pin(self, net, level, box):
        self.shape(METAL[level], box, net)
        self.shape(PIN[level], box, net)

    def contacts(self, net, x, y, count, vertical):
        """A row or column of Cont on the ring pitch, centred on (x, y)."""
        half = RING_CONTACT / 2
        for index in range(count):
            offset = (index - (count - 1) / 2) * RING_PITCH
            cx, cy = (x, y + offset) if vertical else (x + offset, y)
            self.shape(CONT, rect(cx - half, cy - half, cx + half, cy + half), net)

    def via(self, net, level, x, y):
        """One cut of Via<level> with square pads on both metals."""
        cut = VIA[level].width / 2
        pad = VIA_PAD / 2
        self.shape(VIA[level], rect(x - cut, y - cut, x + cut, y + cut), net)
        self.shape(METAL[level], rect(x - pad, y - pad, x + pad, y + pad), net)
        self.shape(METAL[level + 1], rect(x - pad, y - pad, x + pad, y + pad), net)

    def via_row(self, net, level, left, right, y):
        pitch = VIA[level].width + VIA[level].min_space + 0.06
        count = max(1, int((right - left - VIA_PAD) / pitch) + 1)
        start = (left + right) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            self.via(net, level, round(start + index * pitch, 3), y)

    def mos(self, device, y_edge, facing_up):
        """Place a device with its active edge toward the centre at y_edge."""
        instance = self.circuit.instances[device.name]
        centre_y = y_edge - device.w / 2 if facing_up else y_edge + device.w / 2
        self.layouter.place(instance, x=device.x, y=centre_y, sd_width=SD_WIDTH)

        bottom, top = centre_y - device.w / 2, centre_y + device.w / 2
        rows = max(1, int((device.w - 2 * 0.07 - RING_CONTACT) / 0.34 + 1e-6) + 1)
        for net, x in ((device.source, device.source_x), (device.drain, device.drain_x)):
            height = rows * 0.34 - 0.18
            for index in range(rows):
                cy = centre_y + (index - (rows - 1) / 2) * 0.34
                self.shape(CONT, rect(x - 0.08, cy - 0.08, x + 0.08, cy + 0.08), net)
            self.wire(net, METAL[1], rect(x - STRIP / 2, centre_y - height / 2 - 0.05, x + STRIP / 2, centre_y + height / 2 + 0.05))

        # gate contact toward the centre
        pad_y = top + PAD_OFFSET if facing_up else bottom - PAD_OFFSET
        poly_far = bottom - 0.18 if facing_up else top + 0.18
        poly_near = pad_y + 0.15 if facing_up else pad_y - 0.15
        self.wire(device.gate, POLY, rect(device.x - device.l / 2, min(poly_far, poly_near), device.x + device.l / 2, max(poly_far, poly_near)))
        self.wire(device.gate, POLY, rect(device.x - 0.15, pad_y - 0.15, device.x + 0.15, pad_y + 0.15))
        self.shape(CONT, rect(device.x - 0.08, pad_y - 0.08, device.x + 0.08, pad_y + 0.08), device.gate)
        self.wire(device.gate, METAL[1], rect(device.source_x - PAD_HALF, pad_y - PAD_HALF, device.x + 0.08, pad_y + PAD_HALF))
        self.via(device.gate, 1, device.source_x, pad_y)

        # drain up to its via beside the gate pad
        strip_end = pad_y + PAD_HALF if facing_up else pad_y - PAD_HALF
        self.wire(device.drain, METAL[1], rect(device.drain_x - STRIP / 2, min(centre_y, strip_end), device.drain_x + STRIP / 2, max(centre_y, strip_end)))
        self.via(device.drain, 1, device.drain_x, pad_y)

        device.placed = dict(bottom=bottom, top=top, pad_y=pad_y)
        return device.placed

    def stack(self, fingers, columns, y_edge, facing_up, low):
        """Draw placed fingers with their band-side Activ edge at y_edge; return the taps and the far edge.

        Nets in low stay on the ring side: each gate takes its via over a free low neighbour, and
        bulk straps and joins are drawn by the caller. Every other column gets a via at the gate pad row.
        """
        toward = 1 if facing_up else -1
        pad_y = y_edge + toward * PAD_OFFSET
        far = y_edge

        # devices
        for finger in fingers:
            centre_y = y_edge - toward * finger.w / 2
            self.layouter.place(self.circuit.instances[finger.name], x=finger.x, y=centre_y, sd_width=SD_WIDTH)
            far = min(far, centre_y - finger.w / 2 - 0.18) if facing_up else max(far, centre_y + finger.w / 2 + 0.18)

        # contact columns
        for column in columns:
            centre_y = y_edge - toward * column.w / 2
            rows = max(1, int((column.w - 2 * 0.07 - RING_CONTACT) / 0.34 + 1e-6) + 1)
            # a tied net's strip that no strap or tap lengthens is drawn to Metal1's least area
            height = rows * 0.34 - 0.18
            if column.net in low and column.net not in SUPPLY_NETS:
                height = max(height, MIN_STRIP)
            for index in range(rows):
                cy = centre_y + (index - (rows - 1) / 2) * 0.34
                self.shape(CONT, rect(column.x - 0.08, cy - 0.08, column.x + 0.08, cy + 0.08), column.net)
            column.strip = (round(centre_y - height / 2 - 0.05, 4), round(centre_y + height / 2 + 0.05, 4))
            self.wire(column.net, METAL[1], rect(column.x - STRIP / 2, column.strip[0], column.x + STRIP / 2, column.strip[1]))

        taps = []
        taken = set()
        for finger in fingers:
            # gate up to its pad
            poly_far = y_edge - toward * (finger.w + 0.18)
            poly_near = pad_y + toward * 0.15
            self.wire(finger.gate, POLY, rect(finger.x - finger.l / 2, min(poly_far, poly_near), finger.x + finger.l / 2, max(poly_far, poly_near)))
            self.wire(finger.gate, POLY, rect(finger.x - 0.15, pad_y - 0.15, finger.x + 0.15, pad_y + 0.15))
            self.shape(CONT, rect(finger.x - 0.08, pad_y - 0.08, finger.x + 0.08, pad_y + 0.08), finger.gate)

            # gate via over a low neighbour, or over its own poly where the gate is long enough
            free = [index for index in finger.columns if columns[index].net in low and index not in taken]
            if free:
                index = free[0]
                taken.add(index)
                x = columns[index].x
            elif finger.l >= LONG_GATE:
                x = snap(finger.x + finger.l / 2 + CONTACT_OFFSET - TAP_CLEARANCE, up=False)
            else:
                raise ValueError(f"{finger.name}: no free low diffusion beside the gate for its via")
            if x < finger.x:
                self.wire(finger.gate, METAL[1], rect(x - PAD_HALF, pad_y - PAD_HALF, finger.x + 0.08, pad_y + PAD_HALF))
            else:
                self.wire(finger.gate, METAL[1], rect(finger.x - 0.08, pad_y - PAD_HALF, x + PAD_HALF, pad_y + PAD_HALF))
            self.via(finger.gate, 1, x, pad_y)
            taps.append((x, pad_y, finger.gate))

        # other columns up to a via beside the gate pads
        for column in columns:
            if column.net in low:
                continue
            end = pad_y + toward * PAD_HALF
            middle = sum(column.strip) / 2
            self.wire(column.net, METAL[1], rect(column.x - STRIP / 2, min(middle, end), column.x + STRIP / 2, max(middle, end)))
            self.via(column.net, 1, column.x, pad_y)
            taps.append((column.x, pad_y, column.net))
        return sorted(taps), far

    def join(self, columns, net, facing_up, bulk):
        """Tie the columns of net together with a Metal1 bar on the ring side; return the bar's far edge."""
        toward = 1 if facing_up else -1
        mine = [column for column in columns if column.net == net]
        left, right = mine[0].x - STRIP / 2, mine[-1].x + STRIP / 2
        inside = [column for column in columns if left <= column.x <= right]
        if any(column.net == bulk for column in inside):
            raise ValueError(f"a {bulk} strap would cross the {net} bar")
        if facing_up:
            near = min(column.strip[0] for column in inside) - METAL[1].min_space
        else:
            near = max(column.strip[1] for column in inside) + METAL[1].min_space
        far = near - toward * 0.2
        self.wire(net, METAL[1], rect(left, min(near, far), right, max(near, far)))
        for column in mine:
            self.wire(net, METAL[1], rect(column.x - STRIP / 2, min(far, column.strip[0]), column.x + STRIP / 2, max(far, column.strip[1])))
        return round(far, 4)

    def hv_block(self, n_placed, p_placed, boxes, p_edge):
        """pSD over the PMOS row, both ring pairs and the PMOS well, source straps and the oxide.

        Returns the block's outer box, ring Activ included, without the oxide margin.
        """
        n_inner, n_outer, p_inner, p_outer = boxes
        ring_half = RING_WIDTH / 2

        # one pSD over the whole PMOS row
        p_fingers = [finger for fingers, _ in p_placed for finger in fingers]
        psd_left = min(finger.x - finger.l / 2 for finger in p_fingers) - SD_WIDTH - PSD_MARGIN
        psd_right = max(finger.x + finger.l / 2 for finger in p_fingers) + SD_WIDTH + PSD_MARGIN
        self.shape(PSD, rect(psd_left, p_edge - 0.4, psd_right, p_edge + max(finger.w for finger in p_fingers) + 0.4))

        # rings and wells
        self.ring("vss", n_inner, "p")
        self.ring("vddio", n_outer, "n", well_net="vddio")
        self.ring("vddio", p_inner, "n", well_net="vddio")
        self.ring("vss", p_outer, "p")
        margin = ring_half + WELL_MARGIN
        self.wire("vddio", NWELL, rect(p_inner[0] - margin, p_inner[1] - margin, p_inner[2] + margin, p_inner[3] + margin))

        # sources to the inner rings
        for _, columns in n_placed:
            self.straps(columns, "vss", n_inner[1])
        for _, columns in p_placed:
            self.straps(columns, "vddio", p_inner[3])

        # oxide over the block
        hv_box = (n_outer[0] - ring_half, n_outer[1] - ring_half, n_outer[2] + ring_half, p_outer[3] + ring_half)
        self.shape(OXIDE, rect(hv_box[0] - OXIDE_MARGIN, hv_box[1] - OXIDE_MARGIN, hv_box[2] + OXIDE_MARGIN, hv_box[3] + OXIDE_MARGIN))
        return hv_box

    def straps(self, columns, net, ring_y):
        """Metal1 from every column of net to the ring's centre line."""
        for column in columns:
            if column.net == net:
                self.wire(net, METAL[1], rect(column.x - STRIP / 2, min(ring_y, column.strip[0]), column.x + STRIP / 2, max(ring_y, column.strip[1])))

    def row(self, placed, y_edge, facing_up, supply, tied=()):
        """Stack each placed group and join the columns of a tied net that it has more than once.

        Returns the taps, marked "n" on a row facing up and "p" on one facing down, and the row's far edge.
        """
        low = {supply} | set(tied)
        side = "n" if facing_up else "p"
        pick = min if facing_up else max
        taps = []
        far = y_edge
        for fingers, columns in placed:
            group_taps, group_far = self.stack(fingers, columns, y_edge, facing_up=facing_up, low=low)
            taps += [(x, y, net, side) for x, y, net in group_taps]
            far = pick(far, group_far)
            for net in sorted(tied):
                if sum(column.net == net for column in columns) > 1:
                    far = pick(far, self.join(columns, net, facing_up=facing_up, bulk=supply))
        return taps, far

    def tap_lines(self, taps, tracks):
        """Metal2 from every tap up or down to its track; return the tap x of each net.

        A tap closer than TAP_CLEARANCE to a Via2 of its own net already on the track gets none of its own.
        """
        half = M2_WIDTH / 2
        ends = {net: [] for net in tracks}
        cuts = {net: [] for net in tracks}
        for tap_x, tap_y, net, _ in taps:
            self.wire(net, METAL[2], rect(tap_x - half, min(tap_y, tracks[net]), tap_x + half, max(tap_y, tracks[net])))
            if all(abs(tap_x - x) >= TAP_CLEARANCE - 1e-6 for x in cuts[net]):
                self.via(net, 2, tap_x, tracks[net])
                cuts[net].append(tap_x)
            ends[net].append(tap_x)
        return ends

    def track_lines(self, tracks, ends, bridges, edges, pinned):
        """Draw the bridges on Metal2 and each track on Metal3 across its ends.

        pinned holds the nets that get a pin at the left edge and those that get one at the right edge.
        """
        half = M2_WIDTH / 2
        left_edge, right_edge = edges
        left_nets, right_nets = pinned
        for net, start, end in bridges:
            self.wire(net, METAL[2], rect(start - VIA_PAD / 2, tracks[net] - VIA_PAD / 2, end + VIA_PAD / 2, tracks[net] + VIA_PAD / 2))
        for net in left_nets:
            ends[net].append(left_edge)
        for net in right_nets:
            ends[net].append(right_edge)
        for net, points in ends.items():
            self.wire(net, METAL[3], rect(min(points) - half, tracks[net] - half, max(points) + half, tracks[net] + half))
        for net in left_nets:
            self.pin(net, 3, rect(left_edge - half, tracks[net] - half, left_edge + 1.0, tracks[net] + half))
        for net in right_nets:
            self.pin(net, 3, rect(right_edge - 1.0, tracks[net] - half, right_edge + half, tracks[net] + half))

    def supply_rails(self, rings, edges, tie_x):
        """Metal2 rails with their pins on the rings of an NMOS block under a PMOS block.

        vss runs on the NMOS inner and PMOS outer rings from edge to edge, tied at tie_x. vddio runs on
        the PMOS inner ring and down its left side to the NMOS outer ring.
        """
        n_inner, n_outer, p_inner, p_outer = rings
        left_edge, right_edge = edges
        rail = RAIL / 2
        n_bottom, p_top_inner, p_top_outer = n_inner[1], p_inner[3], p_outer[3]
        self.wire("vss", METAL[2], rect(left_edge, n_bottom - rail, right_edge, n_bottom + rail))
        self.wire("vss", METAL[2], rect(left_edge, p_top_outer - rail, right_edge, p_top_outer + rail))
        self.via_row("vss", 1, n_inner[0] + rail, n_inner[2] - rail, n_bottom)
        self.via_row("vss", 1, p_outer[0] + rail, p_outer[2] - rail, p_top_outer)
        self.wire("vss", METAL[2], rect(tie_x - rail, n_bottom, tie_x + rail, p_top_outer))
        self.wire("vddio", METAL[2], rect(p_inner[0] - rail, p_top_inner - rail, p_inner[2] + rail, p_top_inner + rail))
        self.via_row("vddio", 1, p_inner[0] + rail, p_inner[2] - rail, p_top_inner)
        self.wire("vddio", METAL[2], rect(p_inner[0] - rail, n_outer[3], p_inner[0] + rail, p_top_inner))
        self.via("vddio", 1, p_inner[0], n_outer[3])

        # pins at the left ends
        self.pin("vss", 2, rect(left_edge, n_bottom - rail, left_edge + 1.0, n_bottom + rail))
        self.pin("vddio", 2, rect(p_inner[0] - rail, p_top_inner - rail, p_inner[0] + 1.0, p_top_inner + rail))

    def finish(self):
        """Move the origin to the lower left corner and draw the boundary around everything."""
        bounds = self.layout.bounds()
        shift = geo.Point(x=-snap(bounds.left, up=False), y=-snap(bounds.bottom, up=False))
        self.layout.move(dxy=shift)
        bounds = self.layout.bounds()
        box = rect(0.0, 0.0, snap(bounds.right), snap(bounds.top))
        self.shape(BOUNDARY, box)
        self.layout.boundary = box
        return box

    def ring(self, net, centre_box, tie, well_net=None):
        """A closed ring on the centre line of centre_box, contacted on the ring pitch and covered by Metal1."""
        left, bottom, right, top = centre_box
        half = RING_WIDTH / 2
        segments = (
            rect(left - half, bottom - half, right + half, bottom + half),
            rect(left - half, top - half, right + half, top + half),
            rect(left - half, bottom - half, left + half, top + half),
            rect(right - half, bottom - half, right + half, top + half),
        )
        for box in segments:
            self.wire(net, ACTIV, box)
            self.wire(net, METAL[1], box)
            if tie == "p":
                self.shape(PSD, rect(box.left - PSD_MARGIN, box.bottom - PSD_MARGIN, box.right + PSD_MARGIN, box.top + PSD_MARGIN))
            else:
                self.wire(well_net, NWELL, rect(box.left - WELL_MARGIN, box.bottom - WELL_MARGIN, box.right + WELL_MARGIN, box.top + WELL_MARGIN))

        across = round((right - left) / RING_PITCH)
        up = round((top - bottom) / RING_PITCH)
        assert abs(across * RING_PITCH - (right - left)) < 1e-6 and abs(up * RING_PITCH - (top - bottom)) < 1e-6
        self.contacts(net, (left + right) / 2, bottom, across + 1, vertical=False)
        self.contacts(net, (left + right) / 2, top, across + 1, vertical=False)
        self.contacts(net, left, (bottom + top) / 2, up - 1, vertical=True)
        self.contacts(net, right, (bottom + top) / 2, up - 1, vertical=True)


def ring_size(length):
    """Round a centre-line length up to a whole number of ring pitches."""
    return round(math.ceil(length / RING_PITCH - 1e-6) * RING_PITCH, 3)


@dataclass(frozen=True)
class Block:
    """An HV block: an NMOS row under a PMOS row, Metal3 tracks between, pins at the edges.

    Each PMOS group sits with the gate of its first named finger over the gate of the second, or
    right of the one before where it names none.
    Internal nets in tracked take a track even where they reach no gate.
    """
    name: str
    ports: tuple
    internal: tuple
    devices: dict
    n_groups: tuple
    p_groups: tuple
    track_order: tuple
    pinned: tuple
    track_pitch: float = 0.70
    track_margin: float = 0.60
    tracked: tuple = ()
    bulk: dict = field(default_factory=lambda: {"n": "vss", "p": "vddio"})


def build_block(block, cell=None):
    """Draw a Block into a new cell (or the given one) and return the cell."""
    cell = cell or new_cell(block.name)
    circuit = cell.new_circuit()
    nets = {}
    for name in list(block.ports) + list(block.internal):
        nets[name] = circuit.new_net(name=name, external=name in block.ports)
    used = {}
    n_groups = [chain(group, block.devices, used) for group in block.n_groups]
    p_groups = [(chain(group, block.devices, used), anchor) for group, anchor in block.p_groups]
    instantiate(circuit, nets, n_groups + [fingers for fingers, _ in p_groups], block.devices, block.bulk)
    tied_internal = tuple(net for net in block.internal if net not in block.tracked)

    draw = Drawer(cell, nets)
    ring_half = RING_WIDTH / 2

    # NMOS groups from x = 0, then each PMOS group over its anchor gate
    n_placed = place_row(n_groups)
    gate_x = {finger.name: finger.x for fingers in n_groups for finger in fingers}
    p_placed = []
    p_right = None
    for fingers, anchor in p_groups:
        if anchor is None:
            columns = place_fingers(fingers, 0.0 if p_right is None else round(p_right + DEVICE_GAP, 4))
        else:
            own, other = anchor
            place_fingers(fingers, 0.0)
            shift = gate_x[other] - next(finger.x for finger in fingers if finger.name == own)
            columns = place_fingers(fingers, round(shift, 4))
        left = fingers[0].x - fingers[0].l / 2 - SD_WIDTH
        if p_right is not None and left < p_right + DEVICE_GAP - 1e-6:
            raise ValueError(f"{fingers[0].name} overlaps the PMOS left of it")
        p_right = fingers_right(fingers)
        p_placed.append((fingers, columns))
    p_rows = [fingers for fingers, _ in p_placed]
    first = p_rows[0][0]
    region_left = min(0.0, first.x - first.l / 2 - SD_WIDTH)
    region_right = max(max(fingers_right(fingers) for fingers in n_groups), p_right)

    # NMOS with the band-side Activ edge at y = 0
    taps, n_far = draw.row(n_placed, 0.0, True, "vss", tied_nets(n_groups, tied_internal))

    # PMOS edge from the rings or the tracks, whichever needs more
    n_inner, n_outer = ring_boxes((region_left, n_far, region_right, PAD_OFFSET + PAD_HALF))
    band_nets = {net for _, _, net, _ in taps} | {finger.gate for fingers in p_rows for finger in fingers}
    band_nets |= {finger.left for fingers in p_rows for finger in fingers} | {finger.right for fingers in p_rows for finger in fingers}
    band_nets -= {"vddio"} | tied_nets(p_rows, tied_internal)
    p_inner_bottom = n_outer[3] + RING_WIDTH + 2 * WELL_MARGIN + OUTER_STEP
    p_edge = p_inner_bottom + ring_half + RING_CLEARANCE + PAD_OFFSET + PAD_HALF
    p_edge = snap(max(p_edge, 2 * PAD_OFFSET + 2 * block.track_margin + (len(band_nets) - 1) * block.track_pitch))

    p_taps, p_far = draw.row(p_placed, p_edge, False, "vddio", tied_nets(p_rows, tied_internal))
    taps += p_taps
    p_inner, p_outer = ring_boxes((region_left, p_edge - PAD_OFFSET - PAD_HALF, region_right, p_far))

    hv_box = draw.hv_block(n_placed, p_placed, (n_inner, n_outer, p_inner, p_outer), p_edge)
    _, tracks, bridges = track_plan(taps, block.track_order, p_edge, block.track_pitch, block.track_margin)

    # taps up or down to their tracks on Metal2, tracks on Metal3, pins at the block's edges
    edges = (hv_box[0] - OXIDE_MARGIN, hv_box[2] + OXIDE_MARGIN)
    ends = draw.tap_lines(taps, tracks)
    draw.track_lines(tracks, ends, bridges, edges, block.pinned)

    # supply rails on Metal2, vss tied on the right of the NMOS outer ring
    draw.supply_rails((n_inner, n_outer, p_inner, p_outer), edges, n_outer[2])

    draw.finish()
    return cell
