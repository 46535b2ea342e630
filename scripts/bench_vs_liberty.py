"""The level shifter's own bench against its Liberty tables, read at the bench's edge and load."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, bench, corners, liberty  # noqa: E402

REPORT = ROOT / "doc/reports/bench_vs_liberty.txt"
# the bench's 0.25 ns edges on a are full-swing ramps, 0.2 ns from 10 to 90 %
TRANSITION_NS = 0.2
# bench figure, arc, Liberty table
PAIRS = (
    ("a_y_rise_ns", ("a", "y"), "cell_rise"),
    ("a_y_fall_ns", ("a", "y"), "cell_fall"),
    ("a_yn_rise_ns", ("a", "y_n"), "cell_rise"),
    ("a_yn_fall_ns", ("a", "y_n"), "cell_fall"),
)


def interpolate(axis, value):
    """Index and weight of value between two neighbours of axis; outside the axis, a clear error."""
    if not axis[0] <= value <= axis[-1]:
        raise SystemExit(f"bench_vs_liberty: {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    for index in range(len(axis) - 1):
        if axis[index] <= value <= axis[index + 1]:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    raise SystemExit(f"bench_vs_liberty: no interval for {value:g}")


def lookup(transitions, loads, values, transition, load):
    i, u = interpolate(transitions, transition)
    j, v = interpolate(loads, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args()

    rows = bench.read_rows(ROOT / bench.OUT / "level_up.csv")
    figures = {(corner, figure): value for _, corner, _, figure, value in rows}
    lines = ["# made by: python scripts/bench_vs_liberty.py --write", "",
             "benches/level_up.sp (build/benches/level_up.csv) against build/lib, read at a",
             f"{TRANSITION_NS:g} ns input transition and the bench's measured load (load_ff).", "",
             f"  {'corner':24s}{'figure':15s}{'bench ns':>10s}{'Liberty ns':>12s}{'ratio':>8s}"]
    worst = 0.0
    for corner in corners.liberty_corners():
        path = liberty.path_for(ROOT / "build/lib", corner.name)
        library = liberty.read(path)
        load_pf = figures[(corner.name, "load_ff")] / 1000
        for figure, (related, pin), table in PAIRS:
            timing = liberty.find_timing(library, path, "bp_level_up", related, pin)
            transitions, loads, values = liberty.table(path, timing, table)
            expected = lookup(transitions, loads, values, TRANSITION_NS, load_pf)
            measured = figures[(corner.name, figure)]
            ratio = measured / expected
            worst = max(worst, abs(ratio - 1))
            lines.append(f"  {corner.name:24s}{figure:15s}{measured:10.3f}{expected:12.3f}{ratio:8.3f}")
    lines += ["", f"Largest difference: {100 * worst:.1f} %."]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.write:
        REPORT.write_text(text)


if __name__ == "__main__":
    main()
