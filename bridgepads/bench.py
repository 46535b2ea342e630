"""The library's own benches, run on the extracted netlists at every corner of the lock."""
import argparse
import csv
import itertools
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, corners, spice
from .files import replacing

NETLIST = "build/extracted/{cell}.spice"
OUT = "build/benches"
COLUMNS = ["bench", "corner", "variant", "figure", "value"]


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    deck: str
    figures: tuple
    # each variant sets .params of the deck; its name is the first entry
    variants: tuple = (("nominal", {}),)
    # bounds that every run must meet: figure -> (least, greatest), None where open
    limits: dict = field(default_factory=dict)


BENCHES = {
    "level_up": Bench(
        name="level_up", cell="bp_level_up", deck="benches/level_up.sp",
        figures=("a_y_rise_ns", "a_y_fall_ns", "a_yn_fall_ns", "a_yn_rise_ns",
                 "rst_y_fall_ns", "rst_y_rise_ns", "rst_yn_rise_ns", "rst_yn_fall_ns",
                 "load_ff", "y_high_pct", "y_low_pct", "y_reset_pct", "yn_reset_pct"),
        limits={"y_high_pct": (90, None), "y_low_pct": (None, 10),
                "y_reset_pct": (None, 10), "yn_reset_pct": (90, None)},
    ),
    "level_down": Bench(
        name="level_down", cell="bp_level_down", deck="benches/level_down.sp",
        figures=("rise_ns", "fall_ns", "load_ff", "gate_ff", "y_high_pct", "y_low_pct",
                 "vdd_10us_y_max_v", "vdd_10us_y_high_pct", "vddio_10us_y_max_v", "vddio_10us_on_v", "vddio_10us_off_v",
                 "vdd_1ms_y_max_v", "vdd_1ms_y_high_pct", "vddio_1ms_y_max_v", "vddio_1ms_on_v", "vddio_1ms_off_v",
                 "lv_stress_v"),
        # LV devices stay under 1.32 V plus 10 %, as in the pads' overstress rows
        limits={"y_high_pct": (90, None), "y_low_pct": (None, 10),
                "vdd_10us_y_high_pct": (90, None), "vdd_1ms_y_high_pct": (90, None),
                "lv_stress_v": (None, 1.45)},
    ),
    "nonoverlap": Bench(
        name="nonoverlap", cell="bp_nonoverlap", deck="benches/nonoverlap.sp",
        figures=("gap_fall_ns", "gap_rise_ns", "p_pg_ns", "n_ng_ns"),
        # the pads' own dead-time rows ask for 0.2 ns at the output gates
        limits={"gap_fall_ns": (0.2, None), "gap_rise_ns": (0.2, None)},
    ),
    "level_up_powerup": Bench(
        name="level_up_powerup", cell="bp_level_up", deck="benches/level_up_powerup.sp",
        figures=("y_peak_pct", "yn_lag_pct", "y_end_pct", "yn_end_pct", "x_end_pct", "xn_end_pct"),
        variants=tuple(
            (f"{ramp}_{heavy}", {"ramp": time, "cload_y": load_y, "cload_yn": load_yn})
            for (ramp, time), (heavy, load_y, load_yn) in itertools.product(
                (("10us", "10u"), ("1ms", "1m")),
                (("y_heavy", "50f", "0"), ("yn_heavy", "0", "50f")))),
        limits={"y_end_pct": (None, 10), "yn_end_pct": (90, None),
                "x_end_pct": (None, 10), "xn_end_pct": (90, None)},
    ),
}


def find_bench(name):
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name} (known: {', '.join(sorted(BENCHES))})")
    return BENCHES[name]


def deck(bench, corner, variant, netlist, body):
    title, rest = body.split("\n", 1)
    text = "\n".join([title, spice.header(corner).rstrip(), f".include {Path(netlist).resolve()}", rest.rstrip()])
    end = text.rfind("\n.end")
    if end < 0 or text[end:].strip() != ".end":
        raise BenchError(f"{bench.deck} does not end with .end")
    settings = variant[1]
    if settings:
        # after the deck's own .param lines, so that the variant's values win
        params = " ".join(f"{key}={value}" for key, value in settings.items())
        text = text[:end] + f"\n.param {params}" + text[end:]
    return text + "\n"


def judge(bench, corner, variant, found):
    """Every figure of the bench, checked against its limits; a missing or bad figure fails."""
    where = f"{bench.name} at {corner} ({variant})"
    values = {}
    for name in bench.figures:
        if name not in found:
            raise BenchError(f"{where}: the deck printed no {name}")
        value = found[name]
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is {value}")
        values[name] = value
    problems = []
    for name, (least, greatest) in bench.limits.items():
        if name not in values:
            raise BenchError(f"{bench.name}: limit on {name}, which is no figure of the bench")
        if least is not None and values[name] < least:
            problems.append(f"{where}: {name} = {values[name]:.4g}, under {least:g}")
        if greatest is not None and values[name] > greatest:
            problems.append(f"{where}: {name} = {values[name]:.4g}, over {greatest:g}")
    return values, problems


def run_bench(bench, chosen, netlist, work, jobs):
    body_path = ROOT / bench.deck
    if not body_path.is_file():
        raise BenchError(f"{bench.name}: no deck {bench.deck}")
    if not Path(netlist).is_file():
        raise BenchError(f"{bench.name}: no netlist {netlist}")
    body = body_path.read_text()
    tasks = [(corner, variant) for corner in chosen for variant in bench.variants]
    failed = threading.Event()

    def one(task):
        corner, variant = task
        if failed.is_set():
            return None
        folder = Path(work) / bench.name / f"{corner.name}_{variant[0]}"
        try:
            log = spice.run(deck(bench, corner, variant, netlist, body), folder, bench.name)
            return corner.name, variant[0], *judge(bench, corner.name, variant[0], spice.figures(log))
        except (spice.SpiceError, BenchError):
            failed.set()
            raise

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, task) for task in tasks]
    rows, problems, errors = [], [], []
    for future in futures:
        try:
            outcome = future.result()
        except (spice.SpiceError, BenchError) as error:
            errors.append(str(error))
            continue
        if outcome is None:
            continue
        corner, variant, values, found = outcome
        rows += [(bench.name, corner, variant, name, values[name]) for name in bench.figures]
        problems += found
    if errors:
        raise BenchError("\n".join(errors))
    return rows, problems


def write_rows(path, rows):
    with replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([*row[:4], f"{row[4]:.6g}"])


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path}: run `python -m bridgepads.bench` first")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != COLUMNS:
            raise BenchError(f"{path}: header is not {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            try:
                rows.append((*fields[:4], float(fields[4])))
            except ValueError:
                raise BenchError(f"{path}:{number}: {fields[4]} is no number") from None
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.bench")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of the lock (default: all)")
    parser.add_argument("--netlist", help=f"netlist of the cell (default {NETLIST})")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("BRIDGEPADS_JOBS", "2")))
    parser.add_argument("--out", default=str(ROOT / OUT), help=argparse.SUPPRESS)
    parser.add_argument("--work", default=str(ROOT / "build/bench_runs"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise BenchError(f"--jobs {args.jobs}: at least one worker is needed")
        chosen = corners.choose(corners.load(), args.corner)
        failed = False
        for name in args.benches:
            bench = find_bench(name)
            netlist = ROOT / (args.netlist or NETLIST.format(cell=bench.cell))
            rows, problems = run_bench(bench, chosen, netlist, args.work, args.jobs)
            path = Path(args.out) / f"{bench.name}.csv"
            write_rows(path, rows)
            print(f"wrote {path}: {len(rows)} figures at {len(chosen)} corners")
            for problem in problems:
                print(f"bench: {problem}", file=sys.stderr)
            failed = failed or bool(problems)
    except (BenchError, corners.CornerError, spice.SpiceError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
