"""Pull-down sizing of bp_level_up at the contention corner, and its power-up without rst."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, corners, spice  # noqa: E402
from bridgepads.bench import BENCHES, deck  # noqa: E402

SCHEMATIC = ROOT / "cells/bp_level_up/bp_level_up.spice"
REPORT = ROOT / "doc/reports/level_up_sizing.txt"
RUNS = ROOT / "build/size_level_up"
WORKERS = 2

CONTENTION = "sf_1p08V_3p60V_m40C"
PULL_DOWNS = ("XN_A", "XN_EN", "XN_AN")
WIDTHS = (3.0, 4.0, 4.25, 4.5, 5.0, 6.0, 8.0)
DELAYS = ("a_y_rise_ns", "a_y_fall_ns", "a_yn_fall_ns", "a_yn_rise_ns")


def with_pull_downs(text, width):
    """The schematic with the three pull-downs at one width, in one finger up to 4 um and two above."""
    fingers = 1 if width <= 4 else 2
    for name in PULL_DOWNS:
        line = next((line for line in text.splitlines() if line.split()[:1] == [name]), None)
        if line is None:
            raise SystemExit(f"size_level_up: no {name} in {SCHEMATIC}")
        sized = re.sub(r"\bw=[0-9.]+u", f"w={width:g}u", line)
        sized = re.sub(r"\bng=\d+", f"ng={fingers}", sized)
        text = text.replace(line, sized)
    return text


def without_reset(text):
    """The power-up deck with rst held at 0 V instead of following vddio."""
    line = "vrst rst vddio 0"
    if line not in text:
        raise SystemExit("size_level_up: the power-up bench has no 'vrst rst vddio 0' line")
    return text.replace(line, "vrst rst 0 0")


def run(job):
    key, bench, corner, variant, netlist, body = job
    folder = RUNS / key
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bp_level_up.spice"
    path.write_text(netlist)
    try:
        found = spice.figures(spice.run(deck(bench, corner, variant, path, body), folder, bench.name))
    except spice.SpiceError:
        found = {}
    return key, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args()

    schematic = SCHEMATIC.read_text()
    switching, powerup = BENCHES["level_up"], BENCHES["level_up_powerup"]
    contention = corners.find(CONTENTION)
    jobs = []
    for width in WIDTHS:
        body = (ROOT / switching.deck).read_text()
        jobs.append((f"w{width:g}", switching, contention, switching.variants[0],
                     with_pull_downs(schematic, width), body))
    no_reset = without_reset((ROOT / powerup.deck).read_text())
    for corner in corners.load():
        for variant in powerup.variants:
            jobs.append((f"norst_{corner.name}_{variant[0]}", powerup, corner, variant, schematic, no_reset))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(run, jobs))

    lines = ["# made by: python scripts/size_level_up.py --write", "",
             f"Schematic runs of {SCHEMATIC.relative_to(ROOT)} on the benches of bridgepads/bench.py.", "",
             f"Pull-downs {', '.join(PULL_DOWNS)} at one width, switching bench at {CONTENTION}:",
             "  width um  " + "  ".join(f"{name:>13s}" for name in DELAYS)]
    for width in WIDTHS:
        found = results[f"w{width:g}"]
        cells = [f"{found[name]:13.3f}" if name in found else f"{'no switch':>13s}" for name in DELAYS]
        lines.append(f"  {width:8g}  " + "  ".join(cells))

    lines += ["", "Power-up bench with rst held at 0 V (end values in % of vddio):",
              f"  {'corner':24s}{'case':15s}{'y end':>8s}{'y_n end':>9s}{'x end':>8s}{'x_n end':>9s}"]
    for corner in corners.load():
        for variant in powerup.variants:
            found = results[f"norst_{corner.name}_{variant[0]}"]
            figures = ("y_end_pct", "yn_end_pct", "x_end_pct", "xn_end_pct")
            if not all(name in found for name in figures):
                lines.append(f"  {corner.name:24s}{variant[0]:15s}  run failed")
                continue
            values = "".join(f"{found[name]:{width}.1f}" for name, width in zip(figures, (8, 9, 8, 9)))
            lines.append(f"  {corner.name:24s}{variant[0]:15s}{values}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.write:
        REPORT.write_text(text)


if __name__ == "__main__":
    main()
