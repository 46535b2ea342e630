"""Drive, level and float of a three-state pad through every input state, on its extracted netlist.

signoff's logic check tells a floating output by pulling it towards each rail with a charge that a
pad's few hundred femtofarads do not follow, so this check stands in for it on pads. Each input state
holds for two windows. In the first the pad is pulled towards vss and in the second towards vddio,
both through PULL_OHMS. A driven pad stays within 10 % of its rail in both windows, and a floating
pad follows the pull to within 10 % of each rail.
"""
import argparse
import itertools
import re
import sys
from pathlib import Path

from . import ROOT, corners, spice
from .ports import PortError, table as port_table

NETLIST = "build/extracted/{cell}.spice"
WORK = "build/tristate/{cell}/{corner}"
CORNERS = ("typ_1p20V_3p30V_25C", "slow_1p08V_1p60V_125C")
PULL_OHMS = 10e3
WINDOW_NS = 60
EDGE_NS = 0.5
SHARE = 0.1


class TristateError(Exception):
    pass


def evaluate(expression, levels):
    """A Liberty function of the cell's inputs (!, &, |, ^ and brackets) at the given 0 and 1 levels."""
    text = expression
    for name in sorted(levels, key=len, reverse=True):
        text = re.sub(rf"\b{re.escape(name)}\b", str(levels[name]), text)
    text = text.replace("!", " 1^").replace("&", " & ").replace("|", " | ")
    if re.search(r"[^01&|^() ]", text):
        raise TristateError(f"can't read the function {expression!r}")
    try:
        return eval(text, {"__builtins__": {}}) & 1  # only 0, 1 and bit operators are left
    except SyntaxError:
        raise TristateError(f"can't read the function {expression!r}") from None


def expected(ports):
    """Each input state and the pad's wanted level: 0, 1 or 'z'."""
    inputs = [port.name for port in ports if port.direction == "input"]
    pads = [port for port in ports if port.three_state]
    if len(pads) != 1:
        raise TristateError(f"{len(pads)} three-state ports; the check takes one")
    pad = pads[0]
    found = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        wanted = "z" if evaluate(pad.three_state, levels) else evaluate(pad.function, levels)
        found.append((levels, wanted))
    return pad, inputs, found


def deck(cell, ports, corner, netlist, states):
    """One transient through every state, a pull to vss and then to vddio in each."""
    pad, inputs, _ = expected(ports)
    window = WINDOW_NS
    lines = [f"* {cell}: drive, level and float of {pad.name} in every input state",
             spice.header(corner).rstrip(), f".include {Path(netlist).resolve()}"]
    supplies = {port.name: ("0" if port.direction == "ground" else f"{{{port.name}}}")
                for port in ports if port.is_supply}
    for name, value in supplies.items():
        lines.append(f"v{name} {name} 0 {value}")
    nodes = [port.name for port in ports]
    lines.append(f"xdut {' '.join(nodes)} {cell}")
    for name in inputs:
        supply = next(port.supply for port in ports if port.name == name)
        points = ["0 0"]
        for index, (levels, _) in enumerate(states):
            start = index * 2 * window
            points.append(f"{start + EDGE_NS}n {{{supply}*{levels[name]}}}")
            points.append(f"{start + 2 * window}n {{{supply}*{levels[name]}}}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    # the pull: vss in the first window of each state, vddio in the second
    points = []
    for index in range(len(states)):
        start = index * 2 * window
        points += [f"{start}n 0", f"{start + window}n 0", f"{start + window + EDGE_NS}n {{{pad.supply}}}",
                   f"{start + 2 * window}n {{{pad.supply}}}", f"{start + 2 * window + EDGE_NS}n 0"]
    lines.append(f"vpull pull 0 pwl({' '.join(points)})")
    lines.append(f"rpull pull {pad.name} {PULL_OHMS:g}")
    lines.append(".option method=gear")
    lines.append(f".tran 0.1n {len(states) * 2 * window}n 0 1n")
    for index in range(len(states)):
        for half in (0, 1):
            at = index * 2 * window + (half + 1) * window - 1
            lines.append(f".meas tran level_{index}_{half} find v({pad.name}) at={at}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def judge(states, swing, found):
    """Lines that name each state in which the pad does not drive, hold or float as it should."""
    problems = []
    for index, (levels, wanted) in enumerate(states):
        pulled_low, pulled_high = (found.get(f"level_{index}_{half}") for half in (0, 1))
        if pulled_low is None or pulled_high is None:
            raise TristateError(f"state {index} has no level")
        low, high = pulled_low / swing, pulled_high / swing
        if low <= SHARE and high >= 1 - SHARE:
            got = "z"
        elif low <= SHARE and high <= SHARE:
            got = 0
        elif low >= 1 - SHARE and high >= 1 - SHARE:
            got = 1
        else:
            got = f"neither ({100 * low:.0f} and {100 * high:.0f} % of the swing)"
        if got != wanted:
            state = " ".join(f"{name}={value}" for name, value in levels.items())
            problems.append(f"{state}: the pad is {got}, wanted {wanted}")
    return problems


def check(cell, corner, netlist, work, ports=None):
    ports = ports or port_table(cell)
    pad, _, states = expected(ports)
    if not Path(netlist).is_file():
        raise TristateError(f"no netlist {netlist}")
    swing = getattr(corner, pad.supply)
    log = spice.run(deck(cell, ports, corner, netlist, states), work, "tristate")
    return judge(states, swing, spice.figures(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.tristate")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help=f"default {NETLIST}")
    parser.add_argument("--corner", action="append", help=f"default {', '.join(CORNERS)}")
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / NETLIST.format(cell=args.cell)
    failed = False
    try:
        for name in args.corner or CORNERS:
            corner = corners.find(name)
            problems = check(args.cell, corner, netlist, ROOT / WORK.format(cell=args.cell, corner=name))
            for problem in problems:
                print(f"tristate: {args.cell} at {name}: {problem}")
            if not problems:
                print(f"tristate: {args.cell} at {name}: drives, holds and floats as its port table says")
            failed = failed or bool(problems)
    except (TristateError, spice.SpiceError, corners.CornerError, PortError) as error:
        print(f"tristate: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
