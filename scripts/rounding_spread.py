"""How far the printed figures of the Verilog models and datasheets move when ngspice takes other time steps."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import CELLS, ROOT, characterise, corners  # noqa: E402
from bridgepads import bench as own_benches  # noqa: E402
from bridgepads.datasheet import (BENCH_TABLES, FORMATS, DatasheetError, corner_figures, printed,  # noqa: E402
                                  read_values)

REPORT = ROOT / "doc/reports/rounding_spread.txt"
RUNS = ROOT / "build/rounding_spread"
CONFIG = ROOT / "signoff/bridgepads.toml"
VALUES = "build/signoff/bridgepads.sim.{bench}/spec/values.csv"
BENCHES = {"bp_schmitt": "schmitt"}
UNITS = {"spec": "%", "delay": "ns", "capacitance": "fF", "leakage": "nW",
         "own_ns": "ns", "own_pct": "%", "own_ff": "fF", "own_v": "V"}
# figures of the own benches, by the unit at the end of their names
OWN_KINDS = {"_ns": "own_ns", "_pct": "own_pct", "_ff": "own_ff", "_v": "own_v"}
FORMS = dict(FORMATS)
for table in BENCH_TABLES.values():
    for figure, _, form in table["columns"]:
        kind = next(kind for suffix, kind in OWN_KINDS.items() if figure.endswith(suffix))
        if FORMS.setdefault(kind, form) != form:
            sys.exit(f"rounding_spread: {figure} is printed as {form}, other {kind} figures as {FORMS[kind]}")

# A host with another libm or CPU rounds the last bit of some operations differently, which
# moves the time steps that ngspice picks. A reltol changed in its seventh digit moves them too,
# by at least as much, so the two builds below bound what a second host can change.
NUDGED_RELTOL = "reltol=1.000001e-3"


def liberty_figures(folder):
    found = {}
    for name in CELLS:
        cell = characterise.find_cell(name)
        for entry in corner_figures(cell, folder):
            corner = entry["corner"].name
            for key, value in entry.items():
                if isinstance(key, tuple) and key[1] == "capacitance":
                    found[(name, corner, f"{key[0]} capacitance")] = ("capacitance", value * 1000)
                elif isinstance(key, tuple):
                    arc, figure = key
                    found[(name, corner, f"{arc.related}-{arc.pin} {figure}")] = ("delay", value)
            found[(name, corner, "leakage")] = ("leakage", entry["leakage"])
    return found


def bench_figures(path, cell):
    found = {(cell, entry["where"], entry["row"]): ("spec", entry["value"]) for entry in read_values(path)}
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def nudged_libraries():
    characterise.OPTIONS = characterise.OPTIONS.replace("reltol=1e-3", NUDGED_RELTOL)
    if NUDGED_RELTOL not in characterise.OPTIONS:
        sys.exit("rounding_spread: the characteriser's options hold no reltol=1e-3")
    args = argparse.Namespace(cells=list(CELLS), corner=None, netlist=None, area=None, jobs=None,
                              limits=str(corners.LIMITS), out=str(RUNS / "lib"), work=str(RUNS / "work"))
    characterise.characterise_library(args)
    return RUNS / "lib"


def nudged_bench(cell, bench):
    # a copy of the configuration under another name, whose bench deck carries the nudged reltol
    text = CONFIG.read_text()
    deck = re.search(rf'name = "{bench}"\ndeck = "([^"]+)"', text)
    if not deck:
        sys.exit(f"rounding_spread: no deck for bench {bench} in {CONFIG}")
    nudged = RUNS / f"{bench}.sp"
    source = (ROOT / deck.group(1)).read_text()
    nudged.write_text(source.replace("\n.end", f"\n.options {NUDGED_RELTOL}\n.end"))
    config = RUNS / "spread.toml"
    config.write_text(f'name = "spread"\n' + text.replace(deck.group(1), str(nudged.relative_to(ROOT))))
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return ROOT / "build/signoff/spread.sim.{bench}/spec/values.csv".format(bench=bench)


def own_figures(rows):
    printed_figures = {figure for table in BENCH_TABLES.values() for figure, _, _ in table["columns"]}
    found = {}
    for name, corner, variant, figure, value in rows:
        if figure in printed_figures:
            kind = next(kind for suffix, kind in OWN_KINDS.items() if figure.endswith(suffix))
            found[(name, corner, variant, figure)] = (kind, value)
    return found


def nudged_own_bench(own):
    source = (ROOT / own.deck).read_text()
    nudged = RUNS / Path(own.deck).name
    nudged.write_text(source.replace("\n.end", f"\n.options {NUDGED_RELTOL}\n.end"))
    copy = own_benches.Bench(**{**own.__dict__, "deck": str(nudged.relative_to(ROOT))})
    netlist = ROOT / own_benches.NETLIST.format(cell=own.cell)
    rows, _ = own_benches.run_bench(copy, corners.load(), netlist, RUNS / "benches", 2)
    return rows


def compare(base, nudged):
    lines = []
    flips = 0
    worst = {}
    largest = {}
    for key in sorted(base):
        kind, value = base[key]
        if key not in nudged:
            sys.exit(f"rounding_spread: the nudged run has no {key}")
        other = nudged[key][1]
        change = abs(other - value) / abs(value) if value else abs(other)
        worst[kind] = max(worst.get(kind, 0.0), change)
        largest[kind] = max(largest.get(kind, 0.0), abs(other - value))
        shown, shown_nudged = printed(FORMS[kind], value), printed(FORMS[kind], other)
        if shown != shown_nudged:
            flips += 1
            lines.append(f"  printed differently: {' '.join(key)}: {shown} against {shown_nudged}")
    return worst, largest, flips, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args()
    RUNS.mkdir(parents=True, exist_ok=True)

    base = liberty_figures(ROOT / "build/lib")
    nudged = liberty_figures(nudged_libraries())
    for cell, bench in BENCHES.items():
        base.update(bench_figures(ROOT / VALUES.format(bench=bench), cell))
        nudged.update(bench_figures(nudged_bench(cell, bench), cell))

    for own in own_benches.BENCHES.values():
        base.update(own_figures(own_benches.read_rows(ROOT / own_benches.OUT / f"{own.name}.csv")))
        nudged.update(own_figures(nudged_own_bench(own)))

    worst, largest, flips, lines = compare(base, nudged)
    text = ["# made by: python scripts/rounding_spread.py --write", "",
            f"Every printed figure of {', '.join(CELLS)}, from build/lib, signoff's bench values and the",
            f"own benches (build/benches), against a second build with {NUDGED_RELTOL} in place of",
            "reltol=1e-3. The own benches run at a fixed maximum step, so their time points do not",
            "follow reltol.", "",
            f"{len(base)} figures, {flips} printed differently.", "",
            "Largest change by kind, relative and in the printed unit, and the printed format:"]
    for kind in FORMS:
        if kind in worst:
            text.append(f"  {kind:12s} {worst[kind]:.2e}  {largest[kind]:.2e} {UNITS[kind]:3s}  {FORMS[kind]}")
    text += [""] + lines
    output = "\n".join(text).rstrip() + "\n"
    print(output, end="")
    if args.write:
        REPORT.write_text(output)


if __name__ == "__main__":
    main()
