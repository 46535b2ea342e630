"""powerup_glitch_pct of bench out_standard's 1 ms glitch runs with and without the deck's step control."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, compare, corners, spice  # noqa: E402
from bridgepads.files import replacing  # noqa: E402

DECK = ROOT / "benches/out_standard.sp"
REPORT = ROOT / "doc/reports/glitch_step.txt"
WORK = ROOT / "build/glitch_step"
LOADS = ("30p", "50p")
STARTS = (0, 1)
# the powerup_glitch row's limit, in % of vddio
LIMIT = 10.0
# the points that are also run with the fine step through the whole trip
FINE_CORNERS = ("fs_1p32V_3p60V_m40C", "sf_1p08V_3p60V_m40C", "ff_1p32V_1p60V_m40C")
FINE_LOAD = "30p"
# A deck figure and its fine-step figure agree within 10 % of the larger, or within 0.001 % of
# vddio where both are that small.
ALLOWED = 0.10
FLOOR = 0.001

# the deck's glitch runs and the lines that are changed in them
FIRST = "* glitch runs"
LAST = "* gate runs"
RAMP_LOOP = "foreach ramp 10u 1m\n"
START_LOOP = "  foreach p_set 0 1\n"
SAVE = "    save nointernals\n"
ON = "alterparam osc_on=1\n"
FAST_SINE = "sin(1e9*time)"
SLOW_SINE = "sin(3.1416e7*time)"
# The fine variant follows det_n as well as det with a sine of 3.9e9 rad/s, which keeps the step
# near 0.14 ns through the whole trip.
FINE_SINE = "sin(3.9e9*time)"
WRITE = re.compile(r"(?m)^ *write glitch_\S+\n")
VARIANTS = ("deck", "off", "fine")


class StudyError(Exception):
    pass


def start_name(p_set):
    return f"p{p_set}_n{1 - p_set}"


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise StudyError(f"{where} holds {old.strip()!r} {text.count(old)} times, expected once")
    return text.replace(old, new)


def glitch_deck(deck, p_set, variant, vddio, extracted=False):
    """The deck cut down to its 1 ms glitch run from one latch start, in one of the three variants.

    deck: as the bench has it; off: the step control switched off; fine: the step control at about
    0.14 ns while det or det_n lies between the rails. Only v(pad) and v(vddio) are kept.
    """
    if variant not in VARIANTS:
        raise StudyError(f"unknown variant {variant}; the study runs {', '.join(VARIANTS)}")
    netlist, marker, control = deck.partition("\n.control\n")
    if not marker or FIRST not in control or LAST not in control:
        raise StudyError(f"{DECK.name} has no glitch runs between {FIRST!r} and {LAST!r}")
    # the power-up settings that the leak runs make before the glitch runs
    setup = control[control.index("* Power-up runs"):control.index("* leak runs")]
    runs = control[control.index(FIRST):control.index(LAST)]
    runs = replace_once(runs, RAMP_LOOP, "foreach ramp 1m\n", "the glitch runs")
    runs = replace_once(runs, START_LOOP, f"  foreach p_set {p_set}\n", "the glitch runs")
    runs = replace_once(runs, SAVE, "    save v(pad) v(vddio)\n", "the glitch runs")
    runs, count = WRITE.subn("", runs)
    if count != 1:
        raise StudyError(f"the glitch runs of {DECK.name} write {count} raw files, expected one")
    if variant == "off":
        runs = replace_once(runs, ON, "alterparam osc_on=0\n", "the glitch runs")
    if variant == "fine":
        netlist = replace_once(netlist, FAST_SINE, FINE_SINE, "the step control")
        netlist = replace_once(netlist, SLOW_SINE, FINE_SINE, "the step control")
    # the switching run sets io_volts, which the glitch runs read, from the corner's vddio
    text = netlist + marker + f'set io_volts = "{vddio:g}"\n' + setup + runs + compare.CLOSING
    if extracted:
        # signoff's names for the nets of the flattened leaves
        text = re.sub(r"(?i)\bxdut\.(\w+)\.(\w+)", r"xdut.\1_\2", text)
    return text


def simulate(job):
    corner, load, p_set, variant, includes, work, extracted = job
    deck = glitch_deck(DECK.read_text(), p_set, variant, corner.vddio, extracted)
    name = f"{corner.name} {load} {start_name(p_set)} {variant}"
    folder = Path(work) / corner.name / f"{load}_{start_name(p_set)}_{variant}"
    text = compare.compose(deck, spice.header(corner), load, includes)
    # a finished run of exactly this deck is read again, since the fine runs take ten minutes each
    try:
        log = spice.run_again(text, folder, "glitch")
    except spice.SpiceError as error:
        raise StudyError(f"{name}: {error}") from None
    found = spice.figures(log)
    if "powerup_glitch_pct" not in found:
        raise StudyError(f"{name}: no powerup_glitch_pct in {folder}")
    rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", log)
    if not rows:
        raise StudyError(f"{name}: no count of time points in {folder}")
    return {"corner": corner.name, "load": load, "start": start_name(p_set), "variant": variant,
            "glitch_pct": found["powerup_glitch_pct"], "points": int(rows[1])}


def agree(deck_value, fine_value):
    larger = max(abs(deck_value), abs(fine_value))
    return larger < FLOOR or abs(deck_value - fine_value) <= ALLOWED * larger


def tabulate(results):
    """One row per corner, load and start with the figure of each variant that was run."""
    rows = {}
    for result in results:
        key = (result["corner"], result["load"], result["start"])
        row = rows.setdefault(key, {"corner": key[0], "load": key[1], "start": key[2]})
        if result["variant"] in row:
            raise StudyError(f"{' '.join(key)}: the {result['variant']} run is there twice")
        row[result["variant"]] = result["glitch_pct"]
        row[f"{result['variant']}_points"] = result["points"]
    for key, row in rows.items():
        missing = [variant for variant in ("deck", "off") if variant not in row]
        if missing:
            raise StudyError(f"{' '.join(key)}: the {' and '.join(missing)} run is missing")
    return list(rows.values())


def verdict(rows):
    """(deck runs over the limit, off runs over the limit, deck runs that disagree with their fine run)."""
    over = [row for row in rows if row["deck"] > LIMIT]
    off_over = [row for row in rows if row["off"] > LIMIT]
    apart = [row for row in rows if "fine" in row and not agree(row["deck"], row["fine"])]
    return over, off_over, apart


def report(rows, netlist, order=()):
    over, off_over, apart = verdict(rows)
    lines = [
        "# made by: python scripts/glitch_step.py --write",
        "",
        "The glitch runs of benches/out_standard.sp ramp vdd up and down in 1 ms with vddio up and c2p_en",
        "low, from both latch starts, and powerup_glitch_pct is the largest movement of the pad in % of",
        "vddio. The deck steps at ramp/5000 (200 ns) and its step control, a sine on a node of its own,",
        "keeps the step near 0.5 ns while det lies between 0.5 and 99.5 % of vddio and near 17 ns while",
        "only det_n does. Each run is repeated here with the step control off, and at three points with",
        "the step near 0.14 ns through the whole of both windows (fine), on the",
        netlist + ".",
        "",
        f"{'corner':<24}{'load':>5}{'start':>8}{'deck %':>12}{'off %':>12}{'fine %':>12}{'deck pts':>10}"
        f"{'off pts':>9}{'fine pts':>10}",
    ]
    order = {name: index for index, name in enumerate(order)}
    for row in sorted(rows, key=lambda row: (order.get(row["corner"], 99), row["load"], row["start"])):
        fine = f"{row['fine']:>12.4g}" if "fine" in row else f"{'-':>12}"
        fine_points = f"{row['fine_points']:>10}" if "fine" in row else f"{'-':>10}"
        lines.append(f"{row['corner']:<24}{row['load']:>5}{row['start']:>8}{row['deck']:>12.4g}{row['off']:>12.4g}"
                     f"{fine}{row['deck_points']:>10}{row['off_points']:>9}{fine_points}")
    lines.append("")
    lines.append(f"With the step control off, {len(off_over)} of {len(rows)} runs read over the row's {LIMIT:g} %"
                 + (": " + ", ".join(f"{row['corner']} {row['load']} {row['start']}" for row in off_over) + "."
                    if off_over else "."))
    lines.append(f"With the deck's step control, {len(over)} of {len(rows)} runs read over {LIMIT:g} %"
                 + (": " + ", ".join(f"{row['corner']} {row['load']} {row['start']}" for row in over) + "."
                    if over else "."))
    fine_rows = [row for row in rows if "fine" in row]
    if apart:
        lines.append(f"{len(apart)} of {len(fine_rows)} deck runs disagree with their fine run by more than "
                     f"{ALLOWED:.0%}: " + ", ".join(f"{row['corner']} {row['load']} {row['start']}" for row in apart)
                     + ".")
    else:
        lines.append(f"All {len(fine_rows)} deck runs that were repeated at the fine step agree with it within "
                     f"{ALLOWED:.0%} (or both lie under {FLOOR:g} %).")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/glitch_step.py")
    parser.add_argument("--netlist", help="the extracted pad (default: the schematics of the pad and its leaves)")
    parser.add_argument("--corner", help="comma-separated corners (default: all fourteen)")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        table = corners.load()
        chosen = corners.choose(table, args.corner.split(",") if args.corner else [corner.name for corner in table])
        sources = [Path(args.netlist)] if args.netlist else \
            [ROOT / f"cells/{cell}/{cell}.spice" for cell in ("bp_pad_out_standard", "bp_level_up", "bp_nonoverlap")]
        try:
            includes, digest = spice.frozen_copies(sources, args.work)
        except spice.SpiceError as error:
            raise StudyError(str(error)) from None
        described = f"{'extracted pad' if args.netlist else 'schematic'} ({', '.join(path.name for path in sources)}, " \
                    f"sha256 {digest})"
        jobs = [(corner, load, p_set, variant, includes, args.work, bool(args.netlist))
                for corner in chosen for load in LOADS for p_set in STARTS for variant in ("deck", "off")]
        jobs += [(corner, FINE_LOAD, p_set, "fine", includes, args.work, bool(args.netlist))
                 for corner in chosen if corner.name in FINE_CORNERS for p_set in STARTS]
        # the long fine runs first, so that the workers finish together
        jobs.sort(key=lambda job: job[3] != "fine")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(simulate, jobs))
        rows = tabulate(results)
        text = report(rows, described, [corner.name for corner in table])
        if args.write:
            with replacing(REPORT) as handle:
                handle.write(text)
            print(f"wrote {REPORT.relative_to(ROOT)}")
        else:
            print(text, end="")
        over, _, apart = verdict(rows)
        return 1 if over or apart else 0
    except (StudyError, corners.CornerError) as error:
        print(f"glitch_step: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
