"""Datasheets of the bridgepads cells from Liberty and the sign-off's spec/values.csv."""
import argparse
import csv
import hashlib
import importlib
import json
import sys
import tomllib
from pathlib import Path

from . import ROOT, bench, compare, corners, liberty
from .characterise import COMBINATIONAL, DISABLE, OFF, CharacteriseError, find_cell, load_text, shown
from .files import write_beside
from .verilog import POINT

CONFIG = "signoff/bridgepads.toml"
VALUES = "build/signoff/bridgepads/spec/values.csv"
LIBS = "build/lib"
BENCHES = "build/benches"
OUT = "build/datasheets/{cell}.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# the netlist column of spec/values.csv
NETLISTS = {"layout": "on the extracted netlist", "schematic": "on the schematic"}

# the tables of the own benches: figure, column title, format
BENCH_TABLES = {
    "level_up": {
        "title": "Switching",
        "about": ("Each output drives the gate of an sg13_hv inverter of 20/0.45 um PMOS and 10/0.45 um "
                  "NMOS, the P-gate driver stage assumed for the pads. The Load column is the charge that "
                  "this gate takes on the first rising edge of y, divided by vddio. Delays run from 50 % of "
                  "the input's swing to 50 % of vddio, with 0.25 ns edges on a and 0.5 ns edges on rst."),
        "columns": [
            ("a_y_rise_ns", "a to y rise (ns)", "{:.3f}"),
            ("a_y_fall_ns", "a to y fall (ns)", "{:.3f}"),
            ("a_yn_rise_ns", "a to y_n rise (ns)", "{:.3f}"),
            ("a_yn_fall_ns", "a to y_n fall (ns)", "{:.3f}"),
            ("rst_y_fall_ns", "rst to y fall (ns)", "{:.3f}"),
            ("rst_y_rise_ns", "rst to y rise (ns)", "{:.3f}"),
            ("load_ff", "Load (fF)", "{:.0f}"),
        ],
    },
    "level_down": {
        "title": "Switching and supply ramps",
        "about": ("y drives one input of a flexcell nand2_x1 (1.45/0.13 um PMOS and 1.46/0.13 um NMOS, with "
                  "the other input high) and 0.1 fF for 1 um of Metal1, the N_G gating of the improved pad. "
                  "The Load column is the charge that this load takes on the rising edge of y until y passes "
                  "50 % of vdd, divided by half of vdd, which is the capacitance that Liberty is read at. Delays run "
                  "from a at 50 % of vddio to y at 50 % of vdd, with 0.25 ns edges (10 % to 90 %) over the whole "
                  "vddio swing on a. "
                  "For the ramps, one supply rises from 0 V in 10 us or 1 ms, holds and falls again in the "
                  "same time while the other stays up. The y peak columns give the highest y with a low, "
                  "and the on and off columns the vddio at which y passes 50 % of vdd with a following "
                  "vddio. The LV stress column is the largest voltage between two terminals of an LV "
                  "device in every run of the bench."),
        "columns": [
            ("rise_ns", "a to y rise (ns)", "{:.3f}"),
            ("fall_ns", "a to y fall (ns)", "{:.3f}"),
            ("load_ff", "Load (fF)", "{:.0f}"),
            ("vdd_10us_y_max_v", "y peak, vdd 10 us (V)", "{:.3f}"),
            ("vdd_1ms_y_max_v", "y peak, vdd 1 ms (V)", "{:.3f}"),
            ("vddio_10us_y_max_v", "y peak, vddio 10 us (V)", "{:.3f}"),
            ("vddio_1ms_y_max_v", "y peak, vddio 1 ms (V)", "{:.3f}"),
            ("vddio_10us_on_v", "on, vddio 10 us (V)", "{:.3f}"),
            ("vddio_10us_off_v", "off, vddio 10 us (V)", "{:.3f}"),
            ("vddio_1ms_on_v", "on, vddio 1 ms (V)", "{:.3f}"),
            ("vddio_1ms_off_v", "off, vddio 1 ms (V)", "{:.3f}"),
            ("lv_stress_v", "LV stress (V)", "{:.3f}"),
        ],
    },
    "nonoverlap": {
        "title": "Break before make",
        "about": ("Each output drives the gate of an sg13_hv inverter of 20/0.45 um PMOS and 10/0.45 um "
                  "NMOS, the first driver stage assumed for the standard pad. p and n switch together with "
                  "0.5 ns edges, as two level shifters would drive them. On a falling output pg must rise "
                  "before ng rises, and on a rising output ng must fall before pg falls. Each gap runs "
                  "between the 50 % crossings of the two gates and must be at least 0.2 ns, the pads' "
                  "own dead-time limit."),
        "columns": [
            ("gap_fall_ns", "Gap, output falling (ns)", "{:.3f}"),
            ("gap_rise_ns", "Gap, output rising (ns)", "{:.3f}"),
            ("p_pg_ns", "p to pg rise (ns)", "{:.3f}"),
            ("n_ng_ns", "n to ng fall (ns)", "{:.3f}"),
        ],
    },
    "level_up_powerup": {
        "title": "Power-up",
        "about": ("vddio ramps from 0 V to the corner's vddio in 10 us or 1 ms while vdd and a stay at 0 V and "
                  "rst follows vddio. The outputs carry the switching bench's load, and 50 fF more on the "
                  "output that the Case column names. End values are taken at 1.1 times the ramp time. "
                  "The peak of y and the most that y_n lags behind vddio are taken over the whole ramp, "
                  "in % of the final vddio."),
        "columns": [
            ("y_peak_pct", "y peak (%)", "{:.1f}"),
            ("yn_lag_pct", "y_n lag (%)", "{:.1f}"),
            ("y_end_pct", "y end (%)", "{:.1f}"),
            ("yn_end_pct", "y_n end (%)", "{:.1f}"),
            ("x_end_pct", "x end (%)", "{:.1f}"),
            ("xn_end_pct", "x_n end (%)", "{:.1f}"),
        ],
    },
}

# Printed precision of each kind of figure. A reltol changed in its seventh digit moved the bench
# thresholds by up to 0.011 % of vddio and the delays by up to 0.05 ps, a ninth and a twentieth of
# these steps (doc/reports/rounding_spread.txt).
FORMATS = {"spec": "{:.1f}", "delay": "{:.3f}", "capacitance": "{:.2f}", "leakage": "{:.3g}"}
# specification rows by their unit; thresholds in % of vddio keep the step above
SPEC_FORMATS = {"%": "{:.1f}", "ns": "{:.3f}", "V": "{:.3f}", "mA": "{:.3f}", "uA": "{:.3g}"}
SPEC_COLUMNS = 6
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DatasheetError(Exception):
    pass


def printed(form, value):
    """A figure in its printed form, without the sign of a value that rounds to zero."""
    text = form.format(value)
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def rst_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


# specification rows

def spec_rows(cell, config):
    config = Path(config)
    try:
        project = tomllib.loads(config.read_text())
        limits = tomllib.loads((ROOT / project["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: can't read the configuration or its limits: {error}") from None
    # rows of command benches (the upset study) have their own page, doc/upset.rst
    benches = [bench["name"] for bench in project.get("bench", [])
               if bench.get("cell") == cell.name and "deck" in bench]
    return [row for row in limits.get("spec", []) if row.get("figure", "").split(".")[0] in benches]


def upset_note(cell, config):
    project = tomllib.loads(Path(config).read_text())
    if any(bench.get("cell") == cell.name and "command" in bench and bench["name"].startswith("upset_")
           for bench in project.get("bench", [])):
        return [f"The critical charge of every internal node of {cell.name} is tabulated in doc/upset.rst.", ""]
    return []


def cell_lines(name, hook):
    """Lines that a cell's generator module gives for one place of its datasheet, if it has the hook."""
    module = importlib.import_module(f"bridgepads.cells.{name}")
    return list(getattr(module, hook)()) + [""] if hasattr(module, hook) else []


def cell_notes(name):
    """Design notes that a cell's generator module gives for its datasheet, as lines."""
    return cell_lines(name, "notes")


# values.csv and the run that wrote it

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(
            f"no {shown(path)}: run `signoff run {CONFIG}` first (or give --values from `signoff sim`)")
    lines = path.read_text().splitlines()
    # a committed copy starts with a line that names the command that made it
    skipped = 1 if lines and lines[0].startswith("# ") else 0
    reader = csv.reader(lines[skipped:])
    header = next(reader, None)
    if header != COLUMNS:
        raise DatasheetError(f"{shown(path)}: header {header}, expected {','.join(COLUMNS)}")
    values = []
    for number, fields in enumerate(reader, 2 + skipped):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{shown(path)}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{number}: value {entry['value']} is no number") from None
        values.append(entry)
    return values


def run_identity(values_path):
    """A short name for the run that wrote values.csv, and a sentence about it."""
    folder = Path(values_path).parent.parent
    report = folder / "report.json"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
            digest = hashlib.sha256(json.dumps(data["inputs"], sort_keys=True).encode()).hexdigest()[:8]
            name = f"run {digest}"
            about = (f"run {digest}, a `signoff run` of {data['name']} with signoff {data['version']} "
                     f"and verdict {data['verdict']}, whose name is the start of a SHA-256 digest of the inputs "
                     f"that {shown(report)} lists")
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{shown(report)}: can't read the run's identity: {error}") from None
        return name, about
    if ".sim." in folder.name:
        config, bench = folder.name.split(".sim.", 1)
        return f"signoff sim {bench}", f"`signoff sim signoff/{config}.toml {bench}`"
    first = Path(values_path).read_text().split("\n", 1)[0] if Path(values_path).is_file() else ""
    if first.startswith("# made by: "):
        made_by = first[len("# made by: "):].strip()
        return (Path(values_path).name,
                f"`{made_by}`, whose spec/values.csv is committed as {shown(Path(values_path))} and compared "
                f"with the sign-off run's own by `make test`,")
    raise DatasheetError(f"{shown(folder)} is neither a signoff run with its report.json nor a signoff sim")


# Liberty per corner

def corner_figures(cell, folder):
    found = []
    for corner in corners.liberty_corners():
        path = liberty.path_for(folder, corner.name)
        library = liberty.read(path)
        cell_group = liberty.find_cell(library, path, cell.name)
        figures = {"corner": corner, "path": path, "made_by": liberty.made_by(path)}
        if not figures["made_by"]:
            raise DatasheetError(f"{shown(path)}: the first line names no command")
        for arc in cell.arcs:
            timing = liberty.find_timing(library, path, cell.name, arc.related, arc.pin, arc.kind)
            for name in TABLES:
                transitions, loads, values = liberty.table(path, timing, name)
                i, j = POINT
                figures[(arc, name)] = values[i][j]
                figures["point"] = (transitions[i], loads[j])
        for pin in capacitance_pins(cell):
            figures[(pin.name, "capacitance")] = number(path, cell_group, pin.name, "capacitance")
        try:
            figures["leakage"] = float(cell_group["cell_leakage_power"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{shown(path)}: {cell.name} has no cell_leakage_power") from None
        found.append(figures)
    return found


def capacitance_pins(cell):
    return cell.inputs + cell.three_state


def number(path, cell_group, pin_name, attribute):
    for group in cell_group.get_groups("pin"):
        if str(group.args[0]).strip('"') == pin_name:
            try:
                return float(group[attribute])
            except (TypeError, ValueError):
                break
    raise DatasheetError(f"{shown(path)}: pin {pin_name} has no {attribute}")


# the page

def heading(text, rule="-"):
    return [text, rule * len(text), ""]


def ports_section(cell):
    rows = []
    for pin in cell.pins:
        if pin.is_supply:
            rows.append([pin.name, pin.direction, "", ""])
        else:
            function = f"{pin.name} = {pin.function}" if pin.function else ""
            if pin.three_state:
                function += f", high impedance while {pin.three_state}"
            rows.append([pin.name, pin.direction, f"{pin.supply}, {pin.side} side", function])
    return heading("Ports") + rst_table(["Port", "Direction", "Supply", "Function"], rows) + [""]


def spec_section(cell, rows, values, identity, conditions=(), open_cases=()):
    """conditions go before the tables and open_cases after them."""
    run_name, run_about = identity
    names = [row["name"] for row in rows]
    by_where = {}
    for entry in values:
        if entry["row"] in names:
            by_where.setdefault(entry["where"], {})[entry["row"]] = entry
    if not by_where:
        # signoff writes no figure of a row of which any point's run gave none
        return heading("Specification") + [
            f"The run {run_about} wrote no figure of the rows of {cell.name}, because at least one point "
            f"of its bench stopped in ngspice. The rows stay in signoff/pending with the points that stopped.",
            ""] + list(conditions) + list(open_cases)
    netlists = {entry["netlist"] for entries in by_where.values() for entry in entries.values()}
    netlist = NETLISTS.get(" ".join(sorted(netlists)), "on the netlists that the Netlist column names")
    lines = heading("Specification")
    lines += [f"The rows of the specification that {cell.name} must meet were measured by {run_about} "
              f"{netlist}, and are read from its spec/values.csv. The first table gives each row's worst "
              f"point: the largest figure of a row with an upper limit or none, the smallest of a row "
              f"with a lower limit.", ""]
    lines += conditions
    summary = []
    for row in rows:
        found = [(entries[row["name"]]["value"], where) for where, entries in by_where.items() if row["name"] in entries]
        if not found:
            summary.append([row.get("about", row["name"]), limit(row), "not run", ""])
            continue
        value, where = worst(row, found)
        summary.append([row.get("about", row["name"]), limit(row),
                        f"{spec_format(row).format(value)} {row.get('unit', '')}".strip(), where])
    lines += rst_table(["Row", "Limit", "Worst", "At"], summary) + [""]
    for start in range(0, len(rows), SPEC_COLUMNS):
        chunk = rows[start:start + SPEC_COLUMNS]
        header = ["Corner"] + [f"{row.get('about', row['name'])} ({row.get('unit', '')})" for row in chunk]
        header += ["Netlist", "Source"]
        table_rows = [["Limit"] + [limit(row) for row in chunk] + ["", ""]]
        for where, entries in by_where.items():
            netlists = sorted({entry["netlist"] for entry in entries.values()})
            table_rows.append([where] + [spec_format(row).format(entries[row["name"]]["value"])
                                         if row["name"] in entries else "not run" for row in chunk]
                              + [", ".join(netlists), run_name])
        lines += rst_table(header, table_rows) + [""]
    return lines + list(open_cases)


def worst(row, found):
    """The (value, where) of found nearest to failing the row: the least under a lower limit, else the greatest."""
    if not found:
        raise DatasheetError(f"row {row['name']} has no figure")
    pick = min if "min" in row and "max" not in row else max
    return pick(found, key=lambda item: item[0])


def spec_format(row):
    return SPEC_FORMATS.get(row.get("unit", ""), FORMATS["spec"])


def bench_section(bench, rows):
    """One table of an own bench, a row per corner and variant."""
    layout = BENCH_TABLES[bench.name]
    found = {}
    for _, corner, variant, figure, value in rows:
        found.setdefault((corner, variant), {})[figure] = value
    lines = heading(layout["title"])
    lines += [f"{layout['about']} The figures were measured by `python -m bridgepads.bench {bench.name}` "
              f"({bench.deck}) on the extracted netlist and are read from build/benches/{bench.name}.csv.", ""]
    header = ["Corner"] + (["Case"] if len(bench.variants) > 1 else [])
    header += [title for _, title, _ in layout["columns"]]
    table_rows = []
    for (corner, variant), figures in found.items():
        missing = [figure for figure, _, _ in layout["columns"] if figure not in figures]
        if missing:
            raise DatasheetError(f"build/benches/{bench.name}.csv: {corner} {variant} has no {', '.join(missing)}")
        row = [corner] + ([variant.replace("_", " ")] if len(bench.variants) > 1 else [])
        row += [printed(form, figures[figure]) for figure, _, form in layout["columns"]]
        table_rows.append(row)
    return lines + rst_table(header, table_rows) + [""]


def delay_section(cell, figures):
    transition, load = figures[0]["point"]
    commands = sorted({entry["made_by"] for entry in figures})
    lines = heading("Delays")
    lines += [f"Delays and transitions are read from the Liberty files in {shown(figures[0]['path'].parent)} "
              f"at an input transition of {transition:g} ns and a load of {load_text(load)}. "
              f"The Liberty files hold the full tables, and were written by `{'`, `'.join(commands)}`.", ""]
    if any(arc.kind == DISABLE for arc in cell.arcs):
        lines += ["An enable arc starts from a pad parked at the other rail. A disabled pad floats, so the "
                  "disable arc is timed to the gate of the output transistor that drove the pad, when the gate "
                  f"comes within {100 * OFF:g} % of the rail that turns the transistor off, and its transitions "
                  "are those of that gate. Its Rise columns are the release of a low pad and its Fall columns "
                  "that of a high pad (0 to Z and 1 to Z).", ""]
    single = len(cell.arcs) == 1
    header = ["Corner"] + ([] if single else ["Arc"])
    header += ["Rise (ns)", "Fall (ns)", "Rise transition (ns)", "Fall transition (ns)", "Source"]
    if single:
        arc = cell.arcs[0]
        header[1:5] = [f"{arc.related} to {arc.pin} rise (ns)", f"{arc.related} to {arc.pin} fall (ns)",
                       f"{arc.pin} rise transition (ns)", f"{arc.pin} fall transition (ns)"]
    table_rows = []
    for entry in figures:
        for arc in cell.arcs:
            row = [entry["corner"].name] + ([] if single else [arc_name(arc)])
            row += [FORMATS["delay"].format(entry[(arc, name)]) for name in TABLES]
            table_rows.append(row + [entry["path"].name])
    lines += rst_table(header, table_rows) + [""]

    # pads in pF, core pins in fF
    scales = [(pin, "pF", 1) if pin.three_state else (pin, "fF", 1000) for pin in capacitance_pins(cell)]
    header = ["Corner"] + [f"{pin.name} capacitance ({unit})" for pin, unit, _ in scales]
    header += ["Leakage (nW)", "Source"]
    table_rows = []
    for entry in figures:
        row = [entry["corner"].name]
        row += [FORMATS["capacitance"].format(entry[(pin.name, "capacitance")] * scale) for pin, _, scale in scales]
        # three figures, without an exponent for a pad's microwatts
        leakage = f'{float(FORMATS["leakage"].format(entry["leakage"])):g}'
        table_rows.append(row + [leakage, entry["path"].name])
    return lines + rst_table(header, table_rows)


def arc_name(arc):
    name = f"{arc.related} to {arc.pin}"
    return name if arc.kind == COMBINATIONAL else f"{name}, {arc.kind.split('_')[-1]}"

# the kit comparison

def compare_section(cell, path):
    comparison = compare.COMPARISONS.get(cell)
    if comparison is None:
        raise DatasheetError(f"{cell} has no kit comparison in bridgepads/compare.py")
    made_by, rows = compare.read_table(path)
    by_key = {compare.key(row): row["value"] for row in rows}
    cells = (comparison.cell,) + comparison.kit_cells
    chosen = list(dict.fromkeys(row["corner"] for row in rows if row["corner"] != compare.EVERY_CORNER))
    loads = list(dict.fromkeys(row["load"] for row in rows if row["load"] != compare.NO_LOAD))

    def figures(figure, corner, load):
        values = [by_key.get((figure.name, corner, load, name)) for name in cells]
        if None in values:
            raise DatasheetError(f"{shown(path)}: no {figure.name} of {cells[values.index(None)]} at {corner}, {load}")
        ratio = compare.ratio_text(values[0], dict(zip(comparison.kit_cells, values[1:])))
        return [printed(figure.form, value) for value in values] + [ratio]

    kits = " and ".join(comparison.kit_cells)
    lines = heading("Beside the kit's pads")
    lines += [f"The kit figures are those of the kit's schematic netlists of {kits} on our bench "
              f"{comparison.bench}, with their ESD diodes as capacitors in the switching run, and ours are those "
              f"of the extracted {cell}.", ""]
    lines += [f"The kit's dantenna and dpantenna models stop ngspice in the switching run of these pads, so there "
              f"we replace each by a linear capacitor of its zero-bias junction capacitance, read from the kit's "
              f"diode models when the table is made. The hi-Z run and the operating points keep the kit's diode "
              f"models. The deck's switching and hi-Z runs are used unchanged, and its power-up runs are left out, "
              f"because they start the latches of our own shifters. The gate gap runs between the 50 % crossings "
              f"of the two output gates ({', '.join(comparison.probes)} in ours, "
              f"{', '.join(comparison.probes.values())} in the kit's), and a negative gap means that both output "
              f"transistors conduct at once. The largest hi-Z current is taken over the whole held time, with the "
              f"edges of c2p, and the current at rest at the end of each held level. The vdd current and the pad "
              f"capacitance are read from the deck's raw files over its own windows. The ratio is ours over the "
              f"figure of the kit pad that lies nearer, and none is given where that figure is zero or of the "
              f"other sign."] + list(comparison.notes) + [""]
    lines += [f"The table was made by `{made_by}` at every Liberty corner. `make test` runs "
              f"{' and '.join(compare.CI_CORNERS)} again and compares them with it, which keeps CI within its "
              f"budget.", ""]
    header = ["Figure", "Load", cell] + list(comparison.kit_cells) + ["Ratio to nearer"]
    lines += rst_table(header, [[f"{compare.AREA.label} ({compare.AREA.unit})", ""]
                                + figures(compare.AREA, compare.EVERY_CORNER, compare.NO_LOAD)]) + [""]
    for corner in chosen:
        table = [[f"{figure.label} ({figure.unit})", load.replace("p", " pF")] + figures(figure, corner, load)
                 for figure in compare.DECK_FIGURES + compare.RAW_FIGURES for load in loads]
        table += [[f"{figure.label} ({figure.unit})", ""] + figures(figure, corner, compare.NO_LOAD)
                  for figure in compare.DC_FIGURES]
        lines += heading(corner, "~") + rst_table(header, table) + [""]
    return lines


def page(cell, command, sections, figures, notes=()):
    lines = [f".. {command}", ""] + heading(cell.name, "=")
    lines += [f"{cell.name} is {cell.about}.", ""] + list(notes)
    lines += ports_section(cell)
    for section in sections:
        lines += section
    lines += delay_section(cell, figures)
    return "\n".join(lines) + "\n"


def limit(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) or "measured"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--values", default=VALUES,
                        help=f"spec/values.csv of a signoff run (default {VALUES})")
    parser.add_argument("--lib-dir", default=LIBS, help=f"folder of the Liberty files (default {LIBS})")
    parser.add_argument("--bench-dir", default=BENCHES, help=f"folder of the bench figures (default {BENCHES})")
    parser.add_argument("--compare", help="the cell's committed kit comparison table")
    parser.add_argument("--config", default=CONFIG, help=argparse.SUPPRESS)
    parser.add_argument("--out", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    for name in args.cells:
        try:
            cell = find_cell(name)
            sections = []
            rows = spec_rows(cell, ROOT / args.config)
            if rows:
                values_path = ROOT / args.values
                sections.append(spec_section(cell, rows, read_values(values_path), run_identity(values_path),
                                             cell_lines(name, "spec_conditions"), cell_lines(name, "spec_open_cases")))
            for own in [own for own in bench.BENCHES.values() if own.cell == name]:
                sections.append(bench_section(own, bench.read_rows(ROOT / args.bench_dir / f"{own.name}.csv")))
            if args.compare:
                sections.append(compare_section(name, ROOT / args.compare))
            if not sections:
                raise DatasheetError(f"{name} has no specification row in {args.config} and no bench of its own")
            figures = corner_figures(cell, ROOT / args.lib_dir)
            command = f"python -m bridgepads.datasheet {name}"
            for option, default in (("values", VALUES), ("lib_dir", LIBS), ("bench_dir", BENCHES), ("compare", None)):
                if getattr(args, option) != default:
                    command += f" --{option.replace('_', '-')} {shown(ROOT / getattr(args, option))}"
            text = page(cell, command, sections, figures, cell_notes(name) + upset_note(cell, ROOT / args.config))
        except (CharacteriseError, liberty.LibertyError, DatasheetError, corners.CornerError,
                bench.BenchError, compare.CompareError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        out = Path(args.out) if args.out else ROOT / OUT.format(cell=name)
        write_beside(out, text)
        print(f"wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
