"""Our hardening deck (rules/hardening.drc) on each cell's GDS, one run folder per cell."""
import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db  # noqa: F401, binds the shape classes that report values return
import klayout.rdb as rdb

from . import CELLS, ROOT

DECK = ROOT / "rules" / "hardening.drc"
RULES = ("GR.a", "GR.b", "GR.c", "TP.a", "WS.a", "WS.b")


class HardeningError(Exception):
    pass


@dataclass
class Marker:
    cell: str
    rule: str
    x: float
    y: float
    note: str

    def __str__(self):
        return f"{self.cell} {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.note}"


def _place(value):
    """Centre of a marker shape, in um."""
    for kind in ("polygon", "edge_pair", "box", "edge", "path"):
        if getattr(value, f"is_{kind}")():
            shape = getattr(value, kind)()
            return shape.bbox().center()
    return None


def read_report(path, cell):
    """Markers and the deck's summary from a report; every rule must have its category."""
    path = Path(path)
    if not path.is_file():
        raise HardeningError(f"no report at {path}")
    database = rdb.ReportDatabase("hardening")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise HardeningError(f"unreadable report {path}: {error}") from None
    if database.top_cell_name != cell:
        raise HardeningError(f"report {path} is for cell {database.top_cell_name!r}, not {cell!r}")

    categories = {category.name(): category for category in database.each_category()}
    missing = [rule for rule in RULES if rule not in categories]
    extra = sorted(set(categories) - set(RULES))
    if missing or extra:
        raise HardeningError(f"report {path} has categories {sorted(categories)}, expected {list(RULES)}")

    markers = []
    for rule in RULES:
        for item in database.each_item_per_category(categories[rule].rdb_id()):
            place, notes = None, []
            for value in item.each_value():
                if value.is_string():
                    notes.append(value.string())
                elif place is None:
                    place = _place(value)
            if place is None:
                raise HardeningError(f"report {path} has a {rule} marker without a shape")
            markers.append(Marker(cell, rule, place.x, place.y, "; ".join(notes)))
    return markers, database.description


def run(cell, gds, report):
    """Run the deck on one cell in its own run folder; returns (markers, summary)."""
    gds, report = Path(gds).resolve(), Path(report).resolve()
    if not gds.is_file():
        raise HardeningError(f"no GDS at {gds}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise HardeningError("klayout is not on PATH")

    folder = report.parent / cell
    folder.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(DECK),
               "-rd", f"input={gds}", "-rd", f"topcell={cell}", "-rd", f"report={report}"]
    log = folder / "klayout.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        errors = [line for line in lines if line.startswith("ERROR:")] or lines[-1:]
        raise HardeningError(f"klayout exited {result.returncode}, see {log}: {errors[0] if errors else 'no output'}")
    return read_report(report, cell)


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.hardening")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", help="GDS path, for a single cell")
    parser.add_argument("--report", help="report path, for a single cell")
    args = parser.parse_args(argv)
    if not args.cells:
        parser.error("no cells to check")
    if (args.gds or args.report) and len(args.cells) != 1:
        parser.error("--gds and --report take a single cell")

    total, failed = 0, []
    for cell in args.cells:
        gds = Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{cell}.gds"
        report = Path(args.report) if args.report else ROOT / "build" / "hardening" / f"{cell}.lyrdb"
        try:
            markers, summary = run(cell, gds, report)
        except HardeningError as error:
            print(f"hardening: {cell}: not checked: {error}", file=sys.stderr)
            failed.append(cell)
            continue
        for marker in markers:
            print(marker)
        counts = ", ".join(f"{rule} {sum(m.rule == rule for m in markers)}" for rule in RULES)
        print(f"{cell}: {len(markers)} markers ({counts}) in {summary}; report {_shown(report)}")
        total += len(markers)

    checked = len(args.cells) - len(failed)
    print(f"hardening: {total} markers in {checked} cells checked, {len(failed)} not checked")
    return 1 if total or failed else 0


if __name__ == "__main__":
    sys.exit(main())
