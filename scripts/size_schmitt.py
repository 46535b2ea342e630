"""Sizing sweep of bp_schmitt over the locked corners and both ends of the bus range."""
import argparse
import queue
import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, corners, spice  # noqa: E402

SCHEMATIC = ROOT / "cells/bp_schmitt/bp_schmitt.spice"
BENCH = ROOT / "benches/schmitt.sp"
REPORT = ROOT / "doc/reports/schmitt_sizing.txt"
RUNS = ROOT / "build/size_schmitt"
WORKERS = 2

RISE_AIM = 65
FALL_AIM = 33
HYSTERESIS_AIM = 6

# (W, L) in um of the vddio devices: input PMOS and NMOS, forward PMOS and NMOS, feedback PMOS and NMOS.
# Finger counts stay as the schematic has them, so every candidate runs with XP_INPUT in two fingers.
DEVICES = ("XP_INPUT", "XN_INPUT", "XP_FORWARD", "XN_FORWARD", "XP_FEEDBACK", "XN_FEEDBACK")
CANDIDATES = {
    "first_sweep": ((4, 0.45), (1.5, 0.45), (1, 0.45), (1, 0.45), (0.6, 0.7), (0.3, 0.7)),
    "candidate_1": ((6, 0.45), (1, 0.45), (1, 0.45), (1, 0.45), (0.6, 0.7), (0.3, 0.7)),
    "candidate_2": ((7, 0.45), (1, 0.45), (1, 0.45), (1, 0.45), (0.6, 0.7), (0.3, 0.7)),
    "candidate_3": ((8, 0.45), (1, 0.45), (1, 0.45), (1, 0.45), (0.8, 0.7), (0.3, 0.7)),
    "candidate_4": ((8, 0.45), (1.2, 0.45), (1, 0.45), (1, 0.45), (1, 0.7), (0.3, 0.7)),
    "candidate_5": ((8, 0.45), (1, 0.45), (1, 0.45), (1, 0.45), (1, 0.7), (0.3, 0.7)),
}

BUS_ENDS = (1.6, 3.6)
TEMPERATURES = (-40, 125)
PROCESS_VDD = {"tt": 1.2, "ss": 1.08, "sf": 1.08, "ff": 1.32, "fs": 1.32}


class SizingError(Exception):
    pass


def device_line(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise SizingError(f"{name}: expected one instance in the schematic, found {len(lines)}")
    return lines[0]


def size_of(line):
    values = {}
    for key in ("w", "l"):
        match = re.search(rf"\b{key}=([0-9.]+)u\b", line)
        if not match:
            raise SizingError(f"no {key}= in um on: {line}")
        values[key] = float(match[1])
    return values["w"], values["l"]


def committed_sizing(text):
    return tuple(size_of(device_line(text, name)) for name in DEVICES)


def apply_sizing(text, sizing):
    for name, (width, length) in zip(DEVICES, sizing):
        line = device_line(text, name)
        sized = re.sub(r"\bw=[0-9.]+u\b", f"w={width:g}u", line)
        sized = re.sub(r"\bl=[0-9.]+u\b", f"l={length:g}u", sized)
        text = text.replace(line, sized)
    return text


def bench_text(ramp_scale=1):
    title, body = BENCH.read_text().split("\n", 1)
    if ramp_scale != 1:
        setting = re.findall(r"^\.param ramp=(\d+)u$", body, re.M)
        if len(setting) != 1:
            raise SizingError("the bench has no single '.param ramp=Nu' line")
        ramp = int(setting[0]) * ramp_scale
        body = re.sub(r"^\.param ramp=\d+u$", f".param ramp={ramp}u", body, flags=re.M)
    return title, body


def extra_points(locked):
    """Both bus ends at both temperatures for every process, where no locked corner sits."""
    taken = {(corner.process, corner.vddio, corner.temp) for corner in locked}
    points = []
    for process, vdd in PROCESS_VDD.items():
        for vddio in BUS_ENDS:
            for temp in TEMPERATURES:
                if (process, vddio, float(temp)) in taken:
                    continue
                name = f"{process}_{vdd:.2f}V_{vddio:.2f}V_{'m40' if temp < 0 else temp}C".replace(".", "p")
                points.append(corners.Corner(name, process, vdd, float(temp), vddio))
    return points


def measure(jobs):
    """Run (key, corner, netlist, ramp_scale) jobs on WORKERS threads, each in its own folder."""
    work = queue.Queue()
    for job in jobs:
        work.put(job)
    results, failures = {}, []

    def worker(index):
        folder = RUNS / f"worker{index}"
        while True:
            try:
                key, corner, netlist, ramp_scale = work.get_nowait()
            except queue.Empty:
                return
            try:
                title, body = bench_text(ramp_scale)
                cell = folder / "bp_schmitt.spice"
                folder.mkdir(parents=True, exist_ok=True)
                cell.write_text(netlist)
                deck = f"{title}\n{spice.header(corner)}.include {cell}\n{body}"
                found = spice.figures(spice.run(deck, folder, "schmitt"))
                missing = {"vt_rise_pct", "vt_fall_pct", "hysteresis_pct"} - set(found)
                if missing:
                    raise SizingError(f"{key} at {corner.name}: no {', '.join(sorted(missing))}")
                results[key] = (found["vt_rise_pct"], found["vt_fall_pct"], found["hysteresis_pct"])
            except (spice.SpiceError, SizingError) as error:
                failures.append(str(error))

    threads = [threading.Thread(target=worker, args=(index,)) for index in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise SizingError("; ".join(failures))
    return results


def worst(rows):
    """Highest rise, lowest fall and least hysteresis, each with its corner."""
    rise = max(rows, key=lambda row: row[1])
    fall = min(rows, key=lambda row: row[2])
    hysteresis = min(rows, key=lambda row: row[3])
    return (rise[1], rise[0]), (fall[2], fall[0]), (hysteresis[3], hysteresis[0])


def meets_aims(summary):
    (rise, _), (fall, _), (hysteresis, _) = summary
    return rise <= RISE_AIM and fall >= FALL_AIM and hysteresis >= HYSTERESIS_AIM


def pick(summaries):
    """The candidate that meets every aim with the highest worst falling threshold."""
    eligible = [name for name, summary in summaries.items() if meets_aims(summary)]
    if not eligible:
        return None
    return max(eligible, key=lambda name: summaries[name][1][0])


def corner_table(rows, extra_column=None):
    heading = f"{'corner':26} {'rise %':>7} {'fall %':>7} {'hyst %':>7}"
    if extra_column:
        heading += f" {extra_column:>10}"
    lines = [heading]
    for row in rows:
        line = f"{row[0]:26} {row[1]:7.2f} {row[2]:7.2f} {row[3]:7.2f}"
        if extra_column:
            line += f" {row[4]:10.2f}"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"also write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    schematic = SCHEMATIC.read_text()
    committed = committed_sizing(schematic)
    candidates = dict(CANDIDATES)
    if committed not in candidates.values():
        candidates["committed"] = committed
    locked = corners.load()
    points = locked + extra_points(locked)

    # every candidate at every locked corner and bus end
    jobs = [((name, point.name), point, apply_sizing(schematic, sizing), 1)
            for name, sizing in candidates.items() for point in points]
    results = measure(jobs)
    tables = {name: [(point.name, *results[(name, point.name)]) for point in points] for name in candidates}
    summaries = {name: worst(rows) for name, rows in tables.items()}
    chosen = pick(summaries)
    if chosen is None:
        raise SizingError("no candidate meets every aim")

    # chosen sizing with the ramp twice as slow
    netlist = apply_sizing(schematic, candidates[chosen])
    results = measure([(corner.name, corner, netlist, 2) for corner in locked])
    moves = [max(abs(a - b) for a, b in zip(row[1:], results[row[0]])) for row in tables[chosen][:len(locked)]]

    lines = ["# made by: python scripts/size_schmitt.py --write", ""]
    lines.append(f"{len(locked)} locked corners and {len(points) - len(locked)} more points that put vddio at "
                 f"{BUS_ENDS[0]:g} and {BUS_ENDS[1]:g} V at {TEMPERATURES[0]} and {TEMPERATURES[1]} C for every process.")
    lines.append(f"Aims at every point: rise at most {RISE_AIM} %, fall at least {FALL_AIM} %, "
                 f"hysteresis at least {HYSTERESIS_AIM} % of vddio.")
    held = next((name for name, sizing in candidates.items() if sizing == committed), "committed")
    lines.append(f"Chosen: {chosen}. The schematic holds {held}.")
    lines += ["", "Candidates, W/L in um of " + ", ".join(DEVICES)]
    for name, sizing in candidates.items():
        lines.append(f"  {name:14} " + " ".join(f"{w:g}/{l:g}" for w, l in sizing))
    lines += ["", "Worst over every point",
              f"{'candidate':14} {'rise %':>7} {'at':24} {'fall %':>7} {'at':24} {'hyst %':>7} {'at':24} aims"]
    for name, ((rise, rise_at), (fall, fall_at), (hysteresis, hysteresis_at)) in summaries.items():
        lines.append(f"{name:14} {rise:7.2f} {rise_at:24} {fall:7.2f} {fall_at:24} {hysteresis:7.2f} "
                     f"{hysteresis_at:24} {'met' if meets_aims(summaries[name]) else 'missed'}")
    lines += ["", "Chosen sizing at the locked corners. The last column is the largest move of the three "
              "figures with the ramp twice as slow."]
    lines += corner_table([(*row, move) for row, move in zip(tables[chosen], moves)], "slow ramp")
    lines += ["", "Chosen sizing at the other bus ends"]
    lines += corner_table(tables[chosen][len(locked):])
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.write:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
