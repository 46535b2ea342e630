"""Small GDS files for the node spacing tests, drawn with klayout.db."""
import sys
from pathlib import Path

import klayout.db as db

CELL = "bp_case"

# GDS numbers written out here, so the module's own table is tested against them
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = 25
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

SIZE = 0.5

# two nodes whose diffusions are apart by (dx, dy) from the first box's top right corner
GAPS = {
    "across_1p00": (1.0, None),
    "across_1p01": (1.01, None),
    "up_1p00": (None, 1.0),
    "up_1p01": (None, 1.01),
    "diagonal_1p00": (0.6, 0.8),
    "diagonal_1p01": (0.606, 0.808),
}

CASES = (
    *GAPS, "nearest_b", "nearest_c", "transistor", "through_metal2", "metal2_without_via", "top_metal2",
    "subcell", "split", "short", "off_metal",
    "empty_cell", "other_cell", "garbled", "empty",
)


class Drawing:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def label(self, metal, net, x, y, cell=None):
        (cell or self.cell).shapes(self.layout.layer(LAYERS[metal][0], TEXT)).insert(db.DText(net, x, y))

    def square(self, layer, x, y, half, cell=None):
        self.box(layer, x - half, y - half, x + half, y + half, cell)

    def diffusion(self, net, left, bottom, up_to="Metal1", label=True, cell=None):
        """A SIZE square of Activ, contacted and stacked up to a metal, labelled at its centre."""
        x, y = left + SIZE / 2, bottom + SIZE / 2
        self.box("Activ", left, bottom, left + SIZE, bottom + SIZE, cell)
        self.square("Cont", x, y, 0.08, cell)
        for layer in STACK[:STACK.index(up_to) + 1]:
            self.square(layer, x, y, 0.1 if "Via" in layer else 0.15, cell)
        if label:
            self.label(up_to, net, x, y, cell)


def gap_case(dx, dy):
    case = Drawing()
    case.diffusion("n1", 0, 0)
    left = SIZE + dx if dx is not None else 0
    bottom = SIZE + dy if dy is not None else 0
    case.diffusion("n2", left, bottom)
    return case


def nearest_case(right, left):
    """a in the middle, b to its right and c to its left, at the given gaps."""
    case = Drawing()
    case.diffusion("a", 0, 0)
    case.diffusion("b", SIZE + right, 0)
    case.diffusion("c", -SIZE - left, 0)
    return case


def transistor_case():
    """One MOS of L = 0.45 um: source n1, drain n2, gate g contacted beyond the Activ."""
    case = Drawing()
    case.box("Activ", 0, 0, 1.13, 1.0)
    case.box("GatPoly", 0.34, -0.3, 0.79, 1.5)
    case.box("GatPoly", 0.34, 1.5, 0.79, 1.95)
    for net, x in (("n1", 0.17), ("n2", 0.96)):
        case.square("Cont", x, 0.5, 0.08)
        case.square("Metal1", x, 0.5, 0.12)
        case.label("Metal1", net, x, 0.5)
    case.square("Cont", 0.565, 1.72, 0.08)
    case.square("Metal1", 0.565, 1.72, 0.15)
    case.label("Metal1", "g", 0.565, 1.72)
    return case


def metal2_case(via):
    """n1 reaches its only label on Metal2, 3 um off, through one Via1; n2 is plain."""
    case = Drawing()
    case.diffusion("n1", 0, 0, label=False)
    centre = SIZE / 2
    if via:
        case.square("Via1", centre, centre, 0.1)
    case.box("Metal2", centre - 0.15, centre - 0.15, 3.0, centre + 0.15)
    case.label("Metal2", "n1", 2.9, centre)
    case.diffusion("n2", 0, SIZE + 2.0)
    return case


def make(name, folder):
    path = Path(folder) / f"{name}.gds"
    if name in GAPS:
        case = gap_case(*GAPS[name])
    elif name == "nearest_b":
        case = nearest_case(1.0, 2.0)
    elif name == "nearest_c":
        case = nearest_case(2.0, 1.0)
    elif name == "transistor":
        case = transistor_case()
    elif name == "through_metal2":
        case = metal2_case(via=True)
    elif name == "metal2_without_via":
        case = metal2_case(via=False)
    elif name == "top_metal2":
        case = Drawing()
        case.diffusion("n1", 0, 0, up_to="TopMetal2")
        case.diffusion("n2", SIZE + 1.5, 0)
    elif name == "subcell":
        # n2's diffusion sits in a placed subcell, whose own label names nothing at the top
        case = Drawing()
        inner = case.layout.create_cell("bp_case_inner")
        case.diffusion("n9", 0, 0, cell=inner)
        case.cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(SIZE + 1.0, 0.5))))
        case.diffusion("n1", 0, 0)
        case.label("Metal1", "n2", SIZE + 1.0 + SIZE / 2, 0.5 + SIZE / 2)
    elif name == "split":
        case = gap_case(1.0, None)
        case.diffusion("n1", 0, 3.0)
    elif name == "short":
        case = gap_case(1.0, None)
        case.box("Metal1", 0.1, 0.1, 2.0 * SIZE + 0.9, 0.4)
    elif name == "off_metal":
        case = gap_case(1.0, None)
        case.label("Metal1", "n3", 5.0, 5.0)
    elif name == "empty_cell":
        case = Drawing()
    elif name == "other_cell":
        case = Drawing("bp_case_other")
        case.diffusion("n1", 0, 0)
    elif name == "garbled":
        gap_case(1.0, None).layout.write(str(path))
        whole = path.read_bytes()
        path.write_bytes(whole[: len(whole) // 2] + b"\x00garbled\xff" * 8)
        return path
    elif name == "empty":
        path.write_bytes(b"")
        return path
    else:
        raise ValueError(f"no case {name}")
    case.layout.write(str(path))
    return path


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    target.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(make(name, target))
