"""Verilog models of the bridgepads cells, with specify delays taken from Liberty."""
import argparse
import re
import sys
from pathlib import Path

from . import ROOT, liberty
from .characterise import DISABLE, ENABLE, CharacteriseError, find_cell, load_text
from .files import write_beside

LIBS = "build/lib"
CORNER = "typ_1p20V_3p30V_25C"
OUT = "build/verilog/{cell}.v"

# the table entry taken for specify: the middle input transition and the second load
POINT = (1, 1)

# Liberty function operators and their Verilog spelling
OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^", "(": "(", ")": ")"}

# Delays are written to 1 ps. A reltol changed in its seventh digit moved no delay by more than
# 0.05 ps (doc/reports/rounding_spread.txt), so a second host rarely moves one across a step.
DECIMALS = 3


class VerilogError(Exception):
    pass


def delays(cell, folder, corner=CORNER):
    path = liberty.path_for(folder, corner)
    library = liberty.read(path)
    found = []
    for arc in cell.arcs:
        timing = liberty.find_timing(library, path, cell.name, arc.related, arc.pin, arc.kind)
        sense = str(timing["timing_sense"] or "").strip('"')
        if sense != arc.sense:
            raise VerilogError(f"{path}: arc {arc.related} to {arc.pin} is {sense or 'without sense'}, "
                               f"the cell table says {arc.sense}")
        picked = {}
        for name in ("cell_rise", "cell_fall"):
            transitions, loads, values = liberty.table(path, timing, name)
            i, j = POINT
            if i >= len(transitions) or j >= len(loads):
                raise VerilogError(f"{path}: {name} has no entry {i}, {j}")
            picked[name] = (round(values[i][j], DECIMALS), transitions[i], loads[j])
        found.append((arc, picked))
    return path, found


def expression(cell, pin, function=None):
    """The Verilog form of an output's Liberty function, or of another of its expressions."""
    function = pin.function if function is None else function
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", function)
    if not tokens:
        raise VerilogError(f"{cell.name}: output {pin.name} has no function")
    inputs = {port.name for port in cell.inputs}
    words = []
    for token in tokens:
        if token in OPERATORS:
            words.append(OPERATORS[token])
        elif token in inputs:
            words.append(token)
        else:
            raise VerilogError(f"{cell.name}: {pin.name} = {function} uses {token}, which is no input")
    text = " ".join(words)
    return text.replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def module(cell, path, found, command):
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    inouts = [pin.name for pin in cell.pins if pin.direction == "inout"]
    supplies = [pin.name for pin in cell.supplies]

    lines = [
        f"// {command}",
        f"// specify delays from {path.name}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(cell.ports)});",
    ]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    lines += [f"  inout {name};" for name in inouts + supplies]
    lines.append("")

    for pin in cell.outputs:
        if pin.three_state:
            lines.append(f"  assign {pin.name} = {expression(cell, pin, pin.three_state)} ? 1'bz : "
                         f"{expression(cell, pin)};")
        else:
            lines.append(f"  assign {pin.name} = {expression(cell, pin)};")
    lines.append("")

    lines.append("  specify")
    for arc, picked in found:
        if arc.kind == DISABLE:
            continue
        rise, transition, load = picked["cell_rise"]
        fall = picked["cell_fall"][0]
        lines.append(f"    // input transition {transition:g} ns, load {load_text(load)}")
        if arc.kind == ENABLE:
            lines.append(f"    ({arc.related} => {arc.pin}) = {three_state_delays(arc, picked, found)};")
        else:
            lines.append(f"    ({arc.related} => {arc.pin}) = ({rise:.{DECIMALS}f}, {fall:.{DECIMALS}f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def three_state_delays(arc, picked, found):
    """Verilog's six delays (0-1, 1-0, 0-z, z-1, 1-z, z-0) of an enable and its disable arc.

    Liberty's disable tables give 0 to Z as cell_rise and 1 to Z as cell_fall. An enable pin
    never moves its output between 0 and 1 directly, so those two take the enable delays.
    """
    disabled = [other for other, _ in found
                if other.kind == DISABLE and (other.related, other.pin) == (arc.related, arc.pin)]
    if len(disabled) != 1:
        raise VerilogError(f"enable arc {arc.related} to {arc.pin} has no single disable arc beside it")
    off = dict(found)[disabled[0]]
    to_one, to_zero = picked["cell_rise"][0], picked["cell_fall"][0]
    delays = (to_one, to_zero, off["cell_rise"][0], to_one, off["cell_fall"][0], to_zero)
    return "(" + ", ".join(f"{value:.{DECIMALS}f}" for value in delays) + ")"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib-dir", default=LIBS, help=f"folder of the Liberty files (default {LIBS})")
    parser.add_argument("--out", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    for name in args.cells:
        try:
            cell = find_cell(name)
            path, found = delays(cell, ROOT / args.lib_dir)
            command = f"python -m bridgepads.verilog {name}"
            if args.lib_dir != LIBS:
                command += f" --lib-dir {args.lib_dir}"
            text = module(cell, path, found, command)
        except (CharacteriseError, liberty.LibertyError, VerilogError) as error:
            print(f"verilog: {error}", file=sys.stderr)
            return 1
        out = Path(args.out) if args.out else ROOT / OUT.format(cell=name)
        write_beside(out, text)
        print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
