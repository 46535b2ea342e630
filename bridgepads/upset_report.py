"""doc/upset.rst from the upset tables of `make upset` and the node spacing of each leaf's GDS."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from . import ROOT, spacing
from .datasheet import rst_table
from .files import write_beside
from .upset import ABOVE, COLUMNS, Q_GREATEST, Q_LEAST, RISE_S, FALL_S

LEAVES = {"bp_schmitt": "upset_schmitt", "bp_level_up": "upset_level_up", "bp_level_down": "upset_level_down",
          "bp_nonoverlap": "upset_nonoverlap"}
LIMITS = ROOT / "signoff/bridgepads.limits.toml"
TABLE = "build/upset/{cell}/{corner}/upset_{cell}.csv"
GDS = "build/gds/{cell}.gds"
OUT = "build/doc/upset.rst"
COMMAND = "python -m bridgepads.upset {cell} --netlist build/extracted/{cell}.spice --corner {corner} --work build/upset/{cell}/{corner}"


class ReportError(Exception):
    pass


def row_corners(limits=LIMITS):
    """The corners of each leaf's locked upset row, in the lock's order."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"can't read {limits}: {error}") from None
    found = {}
    for cell, name in LEAVES.items():
        if name not in rows or not rows[name].get("corners"):
            raise ReportError(f"{limits} has no row {name} with its corners")
        found[cell] = list(rows[name]["corners"])
    return found


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}: run `make upset` first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ReportError(f"{path}: header {reader.fieldnames}, expected {','.join(COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise ReportError(f"{path}: no searches")
    for number, row in enumerate(rows, 2):
        if None in row.values() or None in row:
            raise ReportError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        if not row["qcrit_fc"].startswith("above"):
            try:
                row["charge"] = float(row["qcrit_fc"])
            except ValueError:
                raise ReportError(f"{path}:{number}: critical charge {row['qcrit_fc']} is no number") from None
    return rows


def charge_text(row):
    if "charge" in row:
        return f"{row['charge']:.3g}"
    if row["qcrit_fc"] == ABOVE:
        return "above 10 pC"
    window = re.fullmatch(r"above ([0-9.e+-]+) fC, node past [0-9.]+ V beyond a rail", row["qcrit_fc"])
    if not window:
        raise ReportError(f"unreadable critical charge {row['qcrit_fc']!r} of {row['node']}")
    return f"none to {float(window[1]):.3g}"


def leaf_section(cell, corners, tables, found):
    """The table of one leaf: a row per node, state and polarity, a charge column per corner."""
    keys = []
    for corner in corners:
        for row in tables[corner]:
            key = (row["node"], row["state"], row["polarity"])
            if key not in keys:
                keys.append(key)
    sensitive = sorted({row["node"] for corner in corners for row in tables[corner] if "charge" in row})

    rows = []
    for node, state, polarity in sorted(keys):
        entry = [node, state, polarity]
        for corner in corners:
            match = [row for row in tables[corner] if (row["node"], row["state"], row["polarity"]) == (node, state, polarity)]
            entry.append(charge_text(match[0]) if match else "not studied")
        entry += neighbour(node, sensitive, found)
        rows.append(entry)

    least = {}
    for corner in corners:
        upset = [row for row in tables[corner] if "charge" in row]
        if not upset:
            raise ReportError(f"{cell} at {corner}: no node upsets, so there is no least")
        worst = min(upset, key=lambda row: row["charge"])
        least[corner] = f"{worst['charge']:.3g} fC at {worst['node']} ({worst['state']}, {worst['polarity']} charge)"

    lines = [cell, "-" * len(cell), ""]
    lines += [f"The least critical charge is {least[corners[0]]} at {corners[0]}"
              + "".join(f", and {least[corner]} at {corner}" for corner in corners[1:]) + ". "
              f"The charges come from `{COMMAND.format(cell=cell, corner='CORNER')}` "
              f"(``make upset``), one run per corner, and the distances from "
              f"`python -m bridgepads.spacing {cell} {' '.join(sensitive)}` on {GDS.format(cell=cell)}.", ""]
    header = ["Node", "State", "Charge"] + [f"Qcrit (fC), {corner}" for corner in corners]
    header += ["Nearest sensitive node", "Distance (um)"]
    return lines + rst_table(header, rows) + [""]


def neighbour(node, sensitive, found):
    if node not in sensitive:
        return ["", ""]
    if found is None:
        return ["no other sensitive node", ""]
    entry = found.nodes[node]
    if entry.reason:
        return [entry.reason, ""]
    if entry.nearest is None:
        return ["no other sensitive node with a diffusion", ""]
    return [entry.nearest, f"{entry.distance:.2f}"]


def page(sections):
    lines = [".. python -m bridgepads.upset_report", "", "Upset tolerance of the leaves", "=" * 29, ""]
    lines += [
        "Each leaf is held in every static state of its inputs (bp_nonoverlap never sees p = 0 with "
        "n = 1), and a double-exponential current with time constants of "
        f"{RISE_S * 1e12:g} ps and {FALL_S * 1e12:g} ps is injected into every internal node of its "
        "extracted netlist. The charge is bisected on a log scale between "
        f"{Q_LEAST * 1e15:g} fC and {Q_GREATEST * 1e12:g} pC, in at most twelve runs, to a resolution "
        "of about 1.1 %. The critical charge is the least charge at which an output first crosses "
        "half its swing within 3.1 ns. A node that did not upset in the range reads \"above 10 pC\". "
        "A search that drove the node more than 10 V past a rail without an upset, where the kit's "
        "junction models stop converging, ends there and reads \"none to\" that charge.",
        "",
        "A node takes charge of the polarity that its diffusions collect: n+ source or drain "
        "diffusion in the substrate collects electrons (negative charge), p+ diffusion in an NWell "
        "collects holes (positive charge). It takes it only where it moves the node away from the "
        "rail it rests on. The nearest sensitive node is the one, among the nodes that upset at "
        "either corner, whose source or drain diffusion lies closest, edge to edge.",
        "",
        "The study does not model charge collection: there is no mapping from a particle's energy, "
        "angle or track to a charge, no charge sharing between diffusions, and no account of the "
        "well and substrate resistance. Outputs are unloaded, inputs come from ideal sources, and "
        "only static states are studied. The figures rank the nodes of a leaf and compare leaves; "
        "they make no claim about a beam test or about silicon.",
        "",
    ]
    for section in sections:
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.upset_report")
    parser.add_argument("--out", default=str(ROOT / OUT), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        sections = []
        for cell, corners in row_corners().items():
            tables = {corner: read_table(ROOT / TABLE.format(cell=cell, corner=corner)) for corner in corners}
            sensitive = sorted({row["node"] for corner in corners for row in tables[corner] if "charge" in row})
            found = spacing.measure(ROOT / GDS.format(cell=cell), cell, sensitive) if len(sensitive) > 1 else None
            sections.append(leaf_section(cell, corners, tables, found))
        text = page(sections)
    except (ReportError, spacing.SpacingError) as error:
        print(f"upset_report: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    write_beside(out, text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
