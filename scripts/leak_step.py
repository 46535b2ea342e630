"""powerup_leak_ua of bench out_standard at the deck's own time step and at a finer one."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, compare, corners, spice  # noqa: E402
from bridgepads.files import replacing  # noqa: E402

DECK = ROOT / "benches/out_standard.sp"
REPORT = ROOT / "doc/reports/leak_step.txt"
WORK = ROOT / "build/leak_step"
SCHEMATICS = [ROOT / f"cells/{cell}/{cell}.spice" for cell in ("bp_pad_out_standard", "bp_level_up", "bp_nonoverlap")]
CORNERS = ("typ_1p20V_3p30V_25C", "fs_1p32V_1p60V_125C", "sf_1p08V_3p60V_m40C")
RAMPS = ("10u", "1m")
STARTS = (0, 1)
LOAD = "30p"
# A 1 ms ramp at 0.1 ns holds 11 million time points, about ten hours of one core on the extracted
# pad, so that ramp is stepped at 10 ns here, a hundred times finer than in the deck.
FINE = {"10u": "0.1n", "1m": "10n"}
ALLOWED = 0.10

# the deck's leak runs and the lines that are changed in them
FIRST = "* Power-up runs"
LAST = "* glitch runs"
RAMP_LOOP = "foreach ramp 10u 1m\n"
START_LOOP = "  foreach p_set 0 1\n"
STEP = "    let step = ($ramp lt 100u)*$ramp/10000+($ramp ge 100u)*$ramp/1000\n"
SAVE = "    save nointernals\n"
WRITE = re.compile(r"(?m)^ *write leak_\S+\n")


class StudyError(Exception):
    pass


def start_name(p_set):
    return f"p{p_set}_n{1 - p_set}"


def leak_deck(deck, ramp, p_set, fine, extracted=False):
    """The deck's leak runs cut down to one ramp and one latch start, with the fine step if asked.

    Only i(vpad) is kept and no raw file is written, because a 1 ms run at 0.1 ns holds ten million
    time points.
    """
    netlist, marker, control = deck.partition("\n.control\n")
    if not marker or FIRST not in control or LAST not in control:
        raise StudyError(f"{DECK.name} has no leak runs between {FIRST!r} and {LAST!r}")
    runs = control[control.index(FIRST):control.index(LAST)]
    changes = [(RAMP_LOOP, f"foreach ramp {ramp}\n"), (START_LOOP, f"  foreach p_set {p_set}\n"),
               (SAVE, "    save i(vpad)\n")]
    if fine:
        changes.append((STEP, f"    let step = {FINE[ramp]}\n"))
    for old, new in changes:
        if runs.count(old) != 1:
            raise StudyError(f"the leak runs of {DECK.name} hold {old.strip()!r} {runs.count(old)} times, "
                             "expected once")
        runs = runs.replace(old, new)
    runs, count = WRITE.subn("", runs)
    if count != 1:
        raise StudyError(f"the leak runs of {DECK.name} write {count} raw files, expected one")
    text = netlist + marker + runs + compare.CLOSING
    if extracted:
        # signoff's names for the nets of the flattened leaves
        text = re.sub(r"(?i)\bxdut\.(\w+)\.(\w+)", r"xdut.\1_\2", text)
    return text


def simulate(job):
    corner, ramp, p_set, fine, includes, work, extracted = job
    deck = leak_deck(DECK.read_text(), ramp, p_set, fine, extracted)
    folder = Path(work) / corner.name / f"{ramp}_{start_name(p_set)}_{'fine' if fine else 'deck'}"
    text = compare.compose(deck, spice.header(corner), LOAD, includes)
    # a finished run of exactly this deck is read again, since the fine runs take minutes each
    try:
        log = spice.run_again(text, folder, "leak")
    except spice.SpiceError as error:
        raise StudyError(f"{corner.name} {ramp} {start_name(p_set)}: {error}") from None
    found = spice.figures(log)
    if "powerup_leak_ua" not in found:
        raise StudyError(f"{corner.name} {ramp} {start_name(p_set)}: no powerup_leak_ua in {folder}")
    rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", log)
    return {"corner": corner.name, "ramp": ramp, "start": start_name(p_set), "fine": fine,
            "leak_ua": found["powerup_leak_ua"], "points": int(rows[1]) if rows else 0}


def change(deck_value, fine_value):
    """Relative move of a figure from the deck's step to the fine step, against the larger of the two."""
    larger = max(abs(deck_value), abs(fine_value))
    return 0.0 if larger == 0 else abs(fine_value - deck_value) / larger


def compare_runs(results):
    """Rows of the table, and per corner the printed figure (the largest run) at both steps."""
    pairs = {}
    for result in results:
        pairs.setdefault((result["corner"], result["ramp"], result["start"]), {})[result["fine"]] = result
    rows = []
    for (corner, ramp, start), both in pairs.items():
        if set(both) != {False, True}:
            raise StudyError(f"{corner} {ramp} {start}: the run at the {'fine' if False in both else 'deck'} "
                             f"step is missing")
        rows.append({"corner": corner, "ramp": ramp, "start": start, "deck_ua": both[False]["leak_ua"],
                     "fine_ua": both[True]["leak_ua"], "change": change(both[False]["leak_ua"], both[True]["leak_ua"]),
                     "fine_points": both[True]["points"]})
    printed = {}
    for row in rows:
        deck_value, fine_value = printed.get(row["corner"], (0.0, 0.0))
        printed[row["corner"]] = (max(deck_value, row["deck_ua"]), max(fine_value, row["fine_ua"]))
    figures = {corner: (deck_value, fine_value, change(deck_value, fine_value))
               for corner, (deck_value, fine_value) in printed.items()}
    return rows, figures


def report(rows, figures, netlist):
    over = [corner for corner, (_, _, moved) in figures.items() if moved >= ALLOWED]
    lines = [
        "# made by: python scripts/leak_step.py --write",
        "",
        "The leak runs of benches/out_standard.sp ramp vddio from 0 V in 10 us and in 1 ms with vdd at 0 V, and",
        "powerup_leak_ua is the largest pad current of the four runs at a corner. The deck steps at 1 ns on",
        "the 10 us ramp and at 1 us on the 1 ms ramp. Each run was repeated here at a finer step, on the",
        netlist + " at " + LOAD + "F.",
        "The 10 us ramp was repeated at 0.1 ns, which resolves a current pulse of 1 ns. The 1 ms ramp was",
        "repeated at 10 ns only, because at 0.1 ns it holds 11 million time points (about ten hours of one",
        "core each), so a pulse much shorter than 10 ns on the 1 ms ramp is not ruled out by this study.",
        "",
        f"{'corner':<24}{'ramp':>6}{'start':>8}{'deck uA':>11}{'fine step':>11}{'fine uA':>11}{'change':>9}"
        f"{'points':>9}",
    ]
    for row in sorted(rows, key=lambda row: (CORNERS.index(row["corner"]) if row["corner"] in CORNERS else 99,
                                             RAMPS.index(row["ramp"]), row["start"])):
        lines.append(f"{row['corner']:<24}{row['ramp']:>6}{row['start']:>8}{row['deck_ua']:>11.4g}"
                     f"{FINE[row['ramp']] + 's':>11}{row['fine_ua']:>11.4g}{row['change']:>9.1%}"
                     f"{row['fine_points']:>9}")
    lines.append("")
    for corner, (deck_value, fine_value, moved) in figures.items():
        lines.append(f"At {corner} the printed figure is {deck_value:.4g} uA at the deck's step and "
                     f"{fine_value:.4g} uA at the fine step, a change of {moved:.1%}.")
    lines.append("")
    if over:
        lines.append(f"The printed figure moves by {ALLOWED:.0%} or more at {', '.join(over)}, so the deck's step "
                     "misses a pulse there and must be made finer.")
    else:
        lines.append(f"The printed figure moves by less than {ALLOWED:.0%} at every corner here, so the deck's step "
                     "is kept.")
        single = [row for row in rows if row["change"] >= ALLOWED]
        if single:
            ramps = sorted({row["ramp"] for row in single}, key=RAMPS.index)
            largest = max(row["deck_ua"] for row in single)
            lowest = min(deck_value for deck_value, _, _ in figures.values())
            where = "under a tenth of the smallest printed figure" if largest < lowest / 10 else \
                "close to the printed figures"
            lines.append(f"Single runs of the {' and '.join(ramps)} ramp move by up to "
                         f"{max(row['change'] for row in single):.0%}. None of them reads above {largest:.3g} uA, "
                         f"{where}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/leak_step.py")
    parser.add_argument("--netlist", help="the extracted pad (default: the schematics of the pad and its leaves)")
    parser.add_argument("--corner", help=f"comma-separated corners (default {','.join(CORNERS)})")
    parser.add_argument("--ramp", help=f"comma-separated ramps (default {','.join(RAMPS)})")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        chosen = corners.choose(corners.load(), args.corner.split(",") if args.corner else list(CORNERS))
        ramps = args.ramp.split(",") if args.ramp else list(RAMPS)
        unknown = [ramp for ramp in ramps if ramp not in RAMPS]
        if unknown:
            raise StudyError(f"unknown ramp {', '.join(unknown)}; the deck ramps in {', '.join(RAMPS)}")
        sources = [Path(args.netlist)] if args.netlist else SCHEMATICS
        try:
            includes, digest = spice.frozen_copies(sources, args.work)
        except spice.SpiceError as error:
            raise StudyError(str(error)) from None
        described = f"{'extracted pad' if args.netlist else 'schematic'} ({', '.join(path.name for path in sources)}, " \
                    f"sha256 {digest})"
        jobs = [(corner, ramp, p_set, fine, includes, args.work, bool(args.netlist))
                for corner in chosen for ramp in ramps for p_set in STARTS for fine in (False, True)]
        # the long fine runs first, so that the workers finish together
        jobs.sort(key=lambda job: (not job[3], job[1] != "1m"))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(simulate, jobs))
        rows, figures = compare_runs(results)
        text = report(rows, figures, described)
        if args.write:
            with replacing(REPORT) as handle:
                handle.write(text)
            print(f"wrote {REPORT.relative_to(ROOT)}")
        else:
            print(text, end="")
        return 1 if any(moved >= ALLOWED for _, _, moved in figures.values()) else 0
    except (StudyError, corners.CornerError) as error:
        print(f"leak_step: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
