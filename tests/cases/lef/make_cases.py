"""Small GDS files for the LEF writer's tests, drawn with klayout.db."""
import sys
from pathlib import Path

import klayout.db as db

CELL = "bp_case"
PORTS = {
    "a": ("INPUT", "SIGNAL"),
    "y": ("OUTPUT", "SIGNAL"),
    "vddio": ("INOUT", "POWER"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}

# GDS numbers written out here, so the writer's own table is tested against them
BOUNDARY = (189, 0)
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}
DRAWN, PIN, TEXT = 0, 2, 25

CASES = (
    "normal", "two_layers", "missing_pin", "stray_label", "net_label", "lonely_label", "two_labels", "unlabelled_pin",
    "bare_pin", "no_boundary", "garbled", "no_top", "two_tops",
)


def _box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


class Drawing:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def shape(self, metal, box, datatype=DRAWN, cell=None):
        index = self.layout.layer(METAL[metal], datatype)
        (cell or self.cell).shapes(index).insert(box)

    def pin(self, metal, net, box, label=True):
        self.shape(metal, box)
        self.shape(metal, box, PIN)
        if label:
            self.label(metal, net, box.center())

    def label(self, metal, net, point):
        index = self.layout.layer(METAL[metal], TEXT)
        self.cell.shapes(index).insert(db.DText(net, point.x, point.y))

    def boundary(self, box):
        self.cell.shapes(self.layout.layer(*BOUNDARY)).insert(box)


def drawing(skip=()):
    """Every port pinned once, with inner wiring, a subcell and a ring, in a 6 by 4 um box."""
    case = Drawing()
    case.boundary(_box(0, 0, 6, 4))
    pins = {
        "vss": ("Metal1", _box(0, 0, 6, 0.3)),
        "vdd": ("Metal1", _box(0, 3.7, 6, 4)),
        "vddio": ("Metal2", _box(5.0, 1.0, 5.5, 3.0)),
        "a": ("Metal1", _box(1.0, 1.0, 1.3, 2.0)),
        "y": ("Metal2", _box(3.0, 1.0, 3.3, 3.0)),
    }
    for net, (metal, box) in pins.items():
        if net not in skip:
            case.pin(metal, net, box)

    # inner wiring
    case.shape("Metal2", _box(3.0, 0.8, 3.3, 1.0))
    case.shape("Metal1", _box(2.0, 1.0, 2.5, 3.0))
    case.cell.shapes(case.layout.layer(METAL["Metal3"], DRAWN)).insert(
        db.DPolygon([db.DPoint(x, y) for x, y in ((1.0, 1.0), (2.0, 1.0), (2.0, 1.5), (1.5, 1.5), (1.5, 3.0), (1.0, 3.0))])
    )
    ring = db.DPolygon(_box(1.0, 1.0, 5.0, 3.0))
    ring.insert_hole(_box(2.0, 1.5, 4.0, 2.5))
    case.cell.shapes(case.layout.layer(METAL["Metal4"], DRAWN)).insert(ring)

    # a subcell's labels and pins are its own and stay out of the abstract
    inner = case.layout.create_cell("bp_case_inner")
    case.shape("Metal1", _box(0, 0, 0.4, 0.4), cell=inner)
    case.shape("Metal1", _box(0, 0, 0.4, 0.4), PIN, cell=inner)
    inner.shapes(case.layout.layer(METAL["Metal1"], TEXT)).insert(db.DText("z", 0.2, 0.2))
    case.cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(4.0, 0.8)))
    return case


def make(name, folder):
    path = Path(folder) / f"{name}.gds"
    if name == "normal":
        case = drawing()
    elif name == "two_layers":
        case = drawing()
        case.pin("Metal3", "y", _box(3.0, 2.0, 3.3, 3.0))
    elif name == "missing_pin":
        case = drawing(skip=("a",))
    elif name == "stray_label":
        case = drawing()
        case.label("Metal1", "b", db.DPoint(1.1, 1.5))
    elif name == "net_label":
        case = drawing()
        case.label("Metal1", "b", db.DPoint(2.2, 2.0))
    elif name == "lonely_label":
        case = drawing()
        case.label("Metal1", "a", db.DPoint(2.2, 2.0))
    elif name == "two_labels":
        case = drawing()
        case.label("Metal1", "y", db.DPoint(1.1, 1.2))
    elif name == "unlabelled_pin":
        case = drawing()
        case.pin("Metal2", "", _box(0.5, 2.0, 0.8, 3.0), label=False)
    elif name == "bare_pin":
        case = drawing()
        case.shape("Metal2", _box(0.5, 2.0, 0.8, 3.0), PIN)
        case.label("Metal2", "a", db.DPoint(0.6, 2.5))
    elif name == "no_boundary":
        case = drawing()
        case.cell.shapes(case.layout.layer(*BOUNDARY)).clear()
    elif name == "garbled":
        drawing().layout.write(str(path))
        whole = path.read_bytes()
        path.write_bytes(whole[: len(whole) // 2] + b"\x00garbled\xff" * 8)
        return path
    elif name == "no_top":
        case = Drawing()
        case.layout.delete_cell(case.cell.cell_index())
    elif name == "two_tops":
        case = drawing()
        case.layout.create_cell("bp_case_other").shapes(case.layout.layer(METAL["Metal1"], DRAWN)).insert(_box(0, 0, 1, 1))
    else:
        raise ValueError(f"no case {name}")
    case.layout.write(str(path))
    return path


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    target.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(make(name, target))
