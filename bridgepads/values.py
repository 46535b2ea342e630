"""Compare a committed copy of a bench's spec/values.csv with the values of a later signoff run."""
import argparse
import sys
import tomllib

from . import ROOT
from .datasheet import DatasheetError, read_values, spec_format

LIMITS = ROOT / "signoff/bridgepads.limits.toml"
RELATIVE = 0.01


def units():
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}


def differences(committed, fresh, rows=None, bench=None):
    """Lines that name each figure of committed that the fresh run gives otherwise, lacks, or adds.

    The rows compared are those of committed, and with bench also every row of that bench.
    """
    rows = units() if rows is None else rows
    wanted = {entry["row"] for entry in committed}
    if bench:
        wanted |= {name for name, row in rows.items() if row.get("figure", "").startswith(f"{bench}.")}
    old = {(entry["row"], entry["where"]): entry for entry in committed}
    new = {(entry["row"], entry["where"]): entry for entry in fresh if entry["row"] in wanted}
    found = []
    for key in sorted(old.keys() | new.keys()):
        row, where = key
        if key not in new:
            found.append(f"{row} at {where}: in the committed file but not in the run")
            continue
        if key not in old:
            found.append(f"{row} at {where}: in the run but not in the committed file")
            continue
        a, b = old[key]["value"], new[key]["value"]
        form = spec_format(rows.get(row, {}))
        if form.format(a) != form.format(b) and abs(a - b) > RELATIVE * max(abs(a), abs(b)):
            found.append(f"{row} at {where}: committed {form.format(a)}, the run gives {form.format(b)}")
        if old[key]["netlist"] != new[key]["netlist"]:
            found.append(f"{row} at {where}: committed on the {old[key]['netlist']}, run on the {new[key]['netlist']}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.values")
    parser.add_argument("committed", help="the committed copy, for example doc/reports/out_standard_values.csv")
    parser.add_argument("fresh", help="spec/values.csv of the run to compare it with")
    parser.add_argument("--bench", help="compare every row of this bench, also those the committed file lacks")
    args = parser.parse_args(argv)
    try:
        found = differences(read_values(args.committed), read_values(args.fresh), bench=args.bench)
    except DatasheetError as error:
        print(f"values: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"values: {line}", file=sys.stderr)
    if found:
        print(f"values: {args.committed} is stale; remake it with `make bench-values`", file=sys.stderr)
        return 1
    print(f"values: {args.committed} agrees with {args.fresh}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
