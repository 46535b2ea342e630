"""Small layouts for the hardening deck's tests, drawn in rectangles with klayout.db."""
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = 25
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

# ring drawing as in the library, with more room inside so that ring wells stay off the devices
RING_WIDTH = 0.52
CONTACT = 0.16
PITCH = 0.36
PSD_MARGIN = 0.18
WELL_MARGIN = 0.62
CLEARANCE = 1.0
STEP = 1.80
OXIDE_MARGIN = 0.70

# every case sits in its own slot, far enough apart that ties and wells of one never reach another
SLOT = 50.0
COLUMNS = 6

CLEAN = "bp_case_clean"
FAULTS = "bp_case_faults"

# passing cases, each in one slot of the clean cell
PASSING = (
    "hv_nmos", "hv_pmos", "gap_0p40", "wide_ring", "corner_free", "corner_diagonal_0p38",
    "tp_nmos_10p0", "tp_two_ties_20p0", "tp_pmos_10p0",
    "ws_5p0", "ws_diagonal_5p09", "vddio_well_top_metal", "vdd_well",
)

# failing cases, each in one slot of the faults cell
FAILING = (
    "gap_0p41", "corner_diagonal_0p42", "wide_ring_gap", "metal_break", "open_ring", "narrow_ring",
    "wrong_type", "one_ring", "pmos_one_ring", "foreign_well_ring",
    "tp_nmos_10p01", "tp_two_ties_20p02", "tp_pmos_10p01", "tp_other_well",
    "ws_4p99", "ws_4p99_swapped", "ws_diagonal_4p95", "ws_unlabelled", "ws_unknown_net", "ws_no_tie", "ws_both",
)

BROKEN = ("empty", "zero_bytes", "garbled", "no_top")


def slot_box(index):
    x, y = (index % COLUMNS) * SLOT, (index // COLUMNS) * SLOT
    return (x, y, x + SLOT, y + SLOT)


def _snap_up(length):
    return round(math.ceil(length / PITCH - 1e-6) * PITCH, 3)


def _positions(length, corner):
    span = length - 2 * corner
    count = math.ceil(span / PITCH - 1e-6) + 1
    return [corner + index * span / (count - 1) for index in range(count)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.x0 = self.y0 = 0.0

    def at(self, index):
        self.x0, self.y0 = slot_box(index)[:2]

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(self.x0 + left, self.y0 + bottom, self.x0 + right, self.y0 + top))

    def label(self, metal, net, x, y):
        index = self.layout.layer(LAYERS[metal][0], TEXT)
        self.cell.shapes(index).insert(db.DText(net, self.x0 + x, self.y0 + y))

    def contact(self, x, y):
        half = CONTACT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def mos(self, x, y, w, l, kind, hv=True):
        """One transistor with its gate at (x, y); returns its Activ box."""
        activ = (x - l / 2 - 0.5, y - w / 2, x + l / 2 + 0.5, y + w / 2)
        self.box("Activ", *activ)
        self.box("GatPoly", x - l / 2, y - w / 2 - 0.18, x + l / 2, y + w / 2 + 0.18)
        if kind == "p":
            self.box("pSD", activ[0] - PSD_MARGIN, activ[1] - PSD_MARGIN, activ[2] + PSD_MARGIN, activ[3] + PSD_MARGIN)
        if hv:
            self.box("ThickGateOx", x - l / 2 - 1.0, y - w / 2 - 1.0, x + l / 2 + 1.0, y + w / 2 + 1.0)
        return activ

    def tie(self, kind, left, bottom, right, top, net=None):
        """A rectangular tie with one contact, Metal1 over it and, if named, a label."""
        self.box("Activ", left, bottom, right, top)
        if kind == "p":
            self.box("pSD", left - PSD_MARGIN, bottom - PSD_MARGIN, right + PSD_MARGIN, top + PSD_MARGIN)
        self.contact((left + right) / 2, (bottom + top) / 2)
        self.box("Metal1", left, bottom, right, top)
        if net:
            self.label("Metal1", net, (left + right) / 2, (bottom + top) / 2)

    def stack(self, x, y, net, top="TopMetal2"):
        """Vias from Metal1 up to the named metal at (x, y), labelled there."""
        for layer in STACK[:STACK.index(top) + 1]:
            half = 0.095 if "Via" in layer else 0.5
            self.box(layer, x - half, y - half, x + half, y + half)
        self.label(top, net, x, y)

    def ring(self, kind, centre, width=RING_WIDTH, corner=0.0, gap=None, metal_break=False, opening=None,
             well=True, net=None):
        """A ring on the centre line box, contacted like the library's rings unless told otherwise."""
        left, bottom, right, top = centre
        half = width / 2
        across = _positions(right - left, corner)
        middle = left + (across[len(across) // 2] + across[len(across) // 2 + 1]) / 2

        segments = [
            (left - half, top - half, right + half, top + half),
            (left - half, bottom - half, left + half, top + half),
            (right - half, bottom - half, right + half, top + half),
        ]
        bottom_side = (left - half, bottom - half, right + half, bottom + half)
        if opening:
            segments += [(bottom_side[0], bottom_side[1], middle - opening / 2, bottom_side[3]),
                         (middle + opening / 2, bottom_side[1], bottom_side[2], bottom_side[3])]
        else:
            segments.append(bottom_side)
        for segment in segments:
            self.box("Activ", *segment)
            if kind == "p":
                self.box("pSD", *(value + sign * PSD_MARGIN for value, sign in zip(segment, (-1, -1, 1, 1))))
            elif well:
                self.box("NWell", *(value + sign * WELL_MARGIN for value, sign in zip(segment, (-1, -1, 1, 1))))
            if segment is not bottom_side or not metal_break:
                self.box("Metal1", *segment)
        if metal_break:
            self.box("Metal1", bottom_side[0], bottom_side[1], middle - 0.05, bottom_side[3])
            self.box("Metal1", middle + 0.05, bottom_side[1], bottom_side[2], bottom_side[3])

        # contacts: rows along bottom and top, columns between them
        bottom_row = [left + x for x in across]
        if gap is not None:
            index = len(bottom_row) // 2
            bottom_row[index + 1] = bottom_row[index - 1] + CONTACT + gap
            del bottom_row[index]
        for x in bottom_row:
            if not opening or abs(x - middle) > opening / 2 + CONTACT / 2:
                self.contact(x, bottom)
        for x in across:
            self.contact(left + x, top)
        up = _positions(top - bottom, corner)
        if corner == 0.0:
            up = up[1:-1]
        for y in up:
            self.contact(left, bottom + y)
            self.contact(right, bottom + y)

        if net:
            self.label("Metal1", net, (left + right) / 2, top)
        return (left - half, bottom - half, right + half, top + half)


def ring_box(region, clearance=CLEARANCE, width=RING_WIDTH):
    """Centre line of a ring around a region, each side a whole number of pitches."""
    left, bottom, right, top = region
    offset = clearance + width / 2
    x, y = left - offset, bottom - offset
    return (x, y, x + _snap_up(right + offset - x), y + _snap_up(top + offset - y))


def grow(box, step):
    return (box[0] - step, box[1] - step, box[2] + step, box[3] + step)


# HV cases: a device or two in a ring pair

def hv_nmos(d, inner=None, outer=None, rings=("p", "n"), width=RING_WIDTH):
    activ = d.mos(10.0, 10.0, 1.0, 0.45, "n")
    inner_box = ring_box((activ[0], activ[1] - 0.18, activ[2], activ[3] + 0.18), width=width)
    outer_box = grow(inner_box, STEP)
    d.ring(rings[0], inner_box, width=width, net="vddio" if rings[0] == "n" else None, **(inner or {}))
    if len(rings) > 1:
        d.ring(rings[1], outer_box, net="vddio" if rings[1] == "n" else None, **(outer or {}))
    d.box("ThickGateOx", *grow(outer_box, OXIDE_MARGIN + RING_WIDTH / 2))


def hv_pmos(d, rings=("n", "p"), stack=False):
    first = d.mos(10.0, 10.0, 2.0, 0.45, "p")
    second = d.mos(12.0, 10.0, 2.0, 0.45, "p")
    inner_box = ring_box((first[0], first[1] - 0.18, second[2], second[3] + 0.18))
    d.box("NWell", *grow(inner_box, RING_WIDTH / 2 + WELL_MARGIN))
    d.ring(rings[0], inner_box, net=None if stack else "vddio")
    if stack:
        d.stack((inner_box[0] + inner_box[2]) / 2, inner_box[3], "vddio")
    if len(rings) > 1:
        d.ring(rings[1], grow(inner_box, STEP))
    d.box("ThickGateOx", *grow(inner_box, STEP + OXIDE_MARGIN + RING_WIDTH / 2))


def foreign_well_ring(d):
    """A PMOS with a tie in its own well, ringed by an n+ ring that sits in another well."""
    activ = d.mos(10.0, 10.0, 1.0, 0.45, "p")
    d.tie("n", activ[2] + 0.6, activ[1], activ[2] + 1.1, activ[3], net="vddio")
    own = (activ[0] - 1.2, activ[1] - 1.2, activ[2] + 2.3, activ[3] + 1.2)
    d.box("NWell", *own)
    inner_box = ring_box(own, clearance=2.0)
    d.ring("n", inner_box, net="vddio")
    d.ring("p", grow(inner_box, STEP))
    d.box("ThickGateOx", *grow(inner_box, STEP + OXIDE_MARGIN + RING_WIDTH / 2))


# tie distance cases, on LV devices so that no ring rule applies

def tp_nmos(d, distance):
    d.tie("p", 5.0, 5.0, 6.0, 7.0)
    d.box("Activ", 7.0, 5.5, 6.0 + distance, 6.5)
    d.box("GatPoly", 7.5, 5.2, 7.95, 6.8)


def tp_two_ties(d, length):
    d.tie("p", 5.0, 5.0, 6.0, 7.0)
    d.tie("p", 6.0 + length, 5.0, 7.0 + length, 7.0)
    d.box("Activ", 6.5, 5.5, 5.5 + length, 6.5)
    d.box("GatPoly", 7.0, 5.2, 7.45, 6.8)


def tp_pmos(d, distance):
    d.box("NWell", 4.0, 4.0, 7.0 + distance, 8.0)
    d.tie("n", 5.0, 5.0, 6.0, 7.0, net="vdd")
    d.box("Activ", 7.0, 5.5, 6.0 + distance, 6.5)
    d.box("pSD", 6.82, 5.32, 6.18 + distance, 6.68)
    d.box("GatPoly", 7.5, 5.2, 7.95, 6.8)


def tp_other_well(d):
    d.box("NWell", 4.0, 4.0, 7.0, 8.0)
    d.tie("n", 5.0, 5.0, 6.0, 7.0, net="vdd")
    d.box("NWell", 9.0, 4.0, 14.0, 8.0)
    d.box("Activ", 10.0, 5.5, 13.0, 6.5)
    d.box("pSD", 9.82, 5.32, 13.18, 6.68)
    d.box("GatPoly", 11.0, 5.2, 11.45, 6.8)


# well cases: 4 um wells with one tie each

def well(d, left, bottom, nets):
    d.box("NWell", left, bottom, left + 4.0, bottom + 4.0)
    for index, net in enumerate(nets):
        x = left + 1.0 + 1.5 * index
        d.tie("n", x, bottom + 1.5, x + 1.0, bottom + 2.5, net=net)


def well_pair(d, first, second, dx, dy=0.0):
    well(d, 5.0, 5.0, [first])
    well(d, 9.0 + dx, 9.0 + dy if dy else 5.0, [second])


def draw(d, name):
    cases = {
        "hv_nmos": lambda: hv_nmos(d),
        "hv_pmos": lambda: hv_pmos(d),
        "gap_0p40": lambda: hv_nmos(d, inner=dict(gap=0.40)),
        "gap_0p41": lambda: hv_nmos(d, inner=dict(gap=0.41)),
        "wide_ring": lambda: hv_nmos(d, width=0.80),
        "wide_ring_gap": lambda: hv_nmos(d, width=0.80, inner=dict(gap=0.56)),
        # corner contacts left out; the nearest contacts meet across the corner
        "corner_free": lambda: hv_nmos(d, inner=dict(corner=0.36), outer=dict(corner=0.36)),
        "corner_diagonal_0p38": lambda: hv_nmos(d, inner=dict(corner=0.43)),
        "corner_diagonal_0p42": lambda: hv_nmos(d, inner=dict(corner=0.46)),
        "metal_break": lambda: hv_nmos(d, inner=dict(metal_break=True)),
        "open_ring": lambda: hv_nmos(d, inner=dict(opening=0.60)),
        "narrow_ring": lambda: hv_nmos(d, width=0.48),
        "wrong_type": lambda: hv_nmos(d, rings=("n", "p")),
        "one_ring": lambda: hv_nmos(d, rings=("p",)),
        "pmos_one_ring": lambda: hv_pmos(d, rings=("n",)),
        "foreign_well_ring": lambda: foreign_well_ring(d),
        "tp_nmos_10p0": lambda: tp_nmos(d, 10.0),
        "tp_nmos_10p01": lambda: tp_nmos(d, 10.01),
        "tp_two_ties_20p0": lambda: tp_two_ties(d, 20.0),
        "tp_two_ties_20p02": lambda: tp_two_ties(d, 20.02),
        "tp_pmos_10p0": lambda: tp_pmos(d, 10.0),
        "tp_pmos_10p01": lambda: tp_pmos(d, 10.01),
        "tp_other_well": lambda: tp_other_well(d),
        "ws_5p0": lambda: well_pair(d, "vddio", "vdd", 5.0),
        "ws_4p99": lambda: well_pair(d, "vddio", "vdd", 4.99),
        "ws_4p99_swapped": lambda: well_pair(d, "vdd", "vddio", 4.99),
        # corner to corner, 3.6 * sqrt(2) = 5.09 and 3.5 * sqrt(2) = 4.95
        "ws_diagonal_5p09": lambda: well_pair(d, "vddio", "vdd", 3.6, 3.6),
        "ws_diagonal_4p95": lambda: well_pair(d, "vddio", "vdd", 3.5, 3.5),
        "vddio_well_top_metal": lambda: hv_pmos(d, stack=True),
        "vdd_well": lambda: well(d, 5.0, 5.0, [None]) or d.stack(6.5, 7.0, "vdd", top="Metal2"),
        "ws_unlabelled": lambda: well(d, 5.0, 5.0, [None]),
        "ws_unknown_net": lambda: well(d, 5.0, 5.0, ["vss"]),
        "ws_no_tie": lambda: d.box("NWell", 5.0, 5.0, 9.0, 9.0),
        "ws_both": lambda: well(d, 5.0, 5.0, ["vddio", "vdd"]),
    }
    cases[name]()


def _write(drawing, path):
    drawing.layout.write(str(path))
    return path


def make(name, folder):
    """Write one GDS into folder: CLEAN, FAULTS or one of BROKEN; returns its path."""
    path = Path(folder) / f"{name}.gds"
    if name in (CLEAN, FAULTS):
        d = Drawing(name)
        for index, case in enumerate(PASSING if name == CLEAN else FAILING):
            d.at(index)
            draw(d, case)
        return _write(d, path)
    if name == "empty":
        return _write(Drawing("bp_case_empty"), path)
    if name == "zero_bytes":
        path.write_bytes(b"")
        return path
    if name == "garbled":
        d = Drawing("bp_case_garbled")
        draw(d, "hv_nmos")
        _write(d, path)
        whole = path.read_bytes()
        path.write_bytes(whole[: len(whole) // 2] + b"\x00garbled\xff" * 8)
        return path
    if name == "no_top":
        d = Drawing("bp_case_other")
        draw(d, "hv_nmos")
        return _write(d, path)
    raise ValueError(f"no case {name}")


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    target.mkdir(parents=True, exist_ok=True)
    for name in (CLEAN, FAULTS) + BROKEN:
        print(make(name, target))
