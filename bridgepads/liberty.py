"""Liberty text for one corner of the bridgepads library, and reading it back."""
from pathlib import Path

THRESHOLDS = (
    ("input_threshold_pct_rise", 50),
    ("input_threshold_pct_fall", 50),
    ("output_threshold_pct_rise", 50),
    ("output_threshold_pct_fall", 50),
    ("slew_lower_threshold_pct_rise", 10),
    ("slew_lower_threshold_pct_fall", 10),
    ("slew_upper_threshold_pct_rise", 90),
    ("slew_upper_threshold_pct_fall", 90),
    ("slew_derate_from_library", 1),
)

UNITS = (
    ("time_unit", '"1ns"'),
    ("voltage_unit", '"1V"'),
    ("current_unit", '"1uA"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("leakage_power_unit", '"1nW"'),
)


def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def templates(results):
    """A template name for each distinct grid, numbered in order of appearance."""
    names = {}
    for result in results:
        for arc in result.arcs:
            key = (tuple(arc.grid.transitions), tuple(arc.grid.loads))
            if key not in names:
                names[key] = f"{len(key[0])}x{len(key[1])}_{len(names) + 1}"
    return names


def template_of(names, grid):
    return names[(tuple(grid.transitions), tuple(grid.loads))]


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def put(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.put(f"{name} : {value};")

    def open(self, text):
        self.put(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.put("}")

    def table(self, name, template, grid, values):
        self.open(f"{name} ({template})")
        self.put(f"index_1 ({index(grid.transitions)});")
        self.put(f"index_2 ({index(grid.loads)});")
        rows = [index(row) for row in values]
        self.put("values ( \\")
        for k, row in enumerate(rows):
            self.put("  " + row + (", \\" if k < len(rows) - 1 else " \\"))
        self.put(");")
        self.close()


def library(corner, results, command):
    out = Writer()
    out.put(f"/* {command} */")
    out.open(f"library (bridgepads_{corner.name})")
    out.put("technology (cmos);")
    out.attribute("delay_model", "table_lookup")
    for name, value in UNITS:
        out.attribute(name, value)
    out.put("capacitive_load_unit (1, pf);")
    for name, value in THRESHOLDS:
        out.attribute(name, value)
    out.attribute("nom_process", 1)
    out.attribute("nom_temperature", number(corner.temp))
    out.attribute("nom_voltage", number(corner.vdd))
    out.open(f"operating_conditions ({corner.name})")
    out.attribute("process", 1)
    out.attribute("temperature", number(corner.temp))
    out.attribute("voltage", number(corner.vdd))
    out.close()
    out.attribute("default_operating_conditions", corner.name)
    out.put(f"voltage_map (vdd, {number(corner.vdd)});")
    out.put(f"voltage_map (vddio, {number(corner.vddio)});")
    out.put("voltage_map (vss, 0);")
    if any(result.cell.level_shifter for result in results):
        signal_levels(out, corner)

    names = templates(results)
    for group, kind, variable in (("lu_table_template", "delay", "input_net_transition"),
                                  ("power_lut_template", "energy", "input_transition_time")):
        for (transitions, loads), name in names.items():
            out.open(f"{group} ({kind}_{name})")
            out.attribute("variable_1", variable)
            out.attribute("variable_2", "total_output_net_capacitance")
            out.put(f"index_1 ({index(transitions)});")
            out.put(f"index_2 ({index(loads)});")
            out.close()

    for result in results:
        cell(out, result, names)
    out.close()
    return "\n".join(out.lines) + "\n"


# input and output levels of each signal supply, in fractions of the supply
INPUT_LEVELS = (("vil", 0.3), ("vih", 0.7), ("vimin", 0.0), ("vimax", 1.0))
OUTPUT_LEVELS = (("vol", 0.1), ("voh", 0.9), ("vomin", 0.0), ("vomax", 1.0))


def signal_levels(out, corner):
    for supply, volts in (("vdd", corner.vdd), ("vddio", corner.vddio)):
        for group, levels in (("input_voltage", INPUT_LEVELS), ("output_voltage", OUTPUT_LEVELS)):
            out.open(f"{group} ({supply}_{group.split('_')[0]})")
            for name, fraction in levels:
                out.attribute(name, number(round(fraction * volts, 6)))
            out.close()


def when(state):
    return " & ".join(("" if level else "!") + pin for pin, level in state)


def cell(out, result, names):
    spec = result.cell
    out.open(f"cell ({spec.name})")
    out.attribute("area", number(result.area))
    if spec.level_shifter:
        out.attribute("is_level_shifter", "true")
        out.attribute("level_shifter_type", spec.level_shifter)
    for pin in spec.supplies:
        out.open(f"pg_pin ({pin.name})")
        out.attribute("voltage_name", pin.name)
        out.attribute("pg_type", "primary_power" if pin.direction == "power" else "primary_ground")
        out.close()

    out.attribute("cell_leakage_power", number(result.cell_leakage))
    for state, by_supply in result.leakage.items():
        out.open("leakage_power ()")
        out.attribute("when", f'"{when(state)}"')
        out.attribute("value", number(sum(by_supply.values())))
        out.close()

    arcs_by_pin = {}
    for arc in result.arcs:
        arcs_by_pin.setdefault(arc.arc.pin, []).append(arc)
    for pin in spec.pins:
        if pin.direction in ("power", "ground"):
            continue
        out.open(f"pin ({pin.name})")
        out.attribute("direction", pin.direction)
        out.attribute("related_power_pin", pin.supply)
        out.attribute("related_ground_pin", spec.ground)
        if spec.level_shifter:
            level_shifter_pin(out, spec, pin)
        if pin.name in spec.pad_pins:
            out.attribute("is_pad", "true")
        if pin.direction == "input" or pin.three_state:
            capacitance = result.capacitance[pin.name]
            out.attribute("capacitance", number(max(capacitance.values())))
            out.attribute("rise_capacitance", number(capacitance["rise"]))
            out.attribute("fall_capacitance", number(capacitance["fall"]))
        if pin.direction == "input":
            transitions = [max(arc.grid.transitions) for arc in result.arcs if arc.arc.related == pin.name]
            if transitions:
                out.attribute("max_transition", number(max(transitions)))
        if pin.function:
            out.attribute("function", f'"{pin.function}"')
        if pin.three_state:
            out.attribute("three_state", f'"{pin.three_state}"')
        arcs = arcs_by_pin.get(pin.name, [])
        if arcs:
            out.attribute("max_capacitance", number(max(max(arc.grid.loads) for arc in arcs)))
        for arc in arcs:
            timing(out, arc, template_of(names, arc.grid))
        out.close()
    out.close()


def level_shifter_pin(out, spec, pin):
    """Data inputs come from another supply than the outputs, enable inputs from the same."""
    if pin.direction == "input":
        output_supplies = {output.supply for output in spec.outputs}
        role = "level_shifter_enable_pin" if pin.supply in output_supplies else "level_shifter_data_pin"
        out.attribute(role, "true")
        out.attribute("input_voltage", f"{pin.supply}_input")
    else:
        out.attribute("output_voltage", f"{pin.supply}_output")


def timing(out, arc, name):
    template, energy = f"delay_{name}", f"energy_{name}"
    out.open("timing ()")
    out.attribute("related_pin", f'"{arc.arc.related}"')
    out.attribute("timing_sense", arc.arc.sense)
    out.attribute("timing_type", arc.arc.kind)
    out.table("cell_rise", template, arc.grid, arc.cell_rise)
    out.table("rise_transition", template, arc.grid, arc.rise_transition)
    out.table("cell_fall", template, arc.grid, arc.cell_fall)
    out.table("fall_transition", template, arc.grid, arc.fall_transition)
    out.close()
    for supply in arc.rise_energy:
        out.open("internal_power ()")
        out.attribute("related_pin", f'"{arc.arc.related}"')
        out.attribute("related_pg_pin", supply)
        out.table("rise_power", energy, arc.grid, arc.rise_energy[supply])
        out.table("fall_power", energy, arc.grid, arc.fall_energy[supply])
        out.close()


# reading

class LibertyError(Exception):
    pass


def path_for(folder, corner_name):
    return Path(folder) / f"bridgepads_{corner_name}.lib"


def read(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = path.read_text(errors="replace")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: can't parse: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: no library group")
    return library


def made_by(path):
    first = Path(path).read_text(errors="replace").split("\n", 1)[0].strip()
    if not (first.startswith("/*") and first.endswith("*/")):
        return ""
    return first[2:-2].strip()


def find_cell(library, path, name):
    for group in library.get_groups("cell"):
        if group.args and str(group.args[0]).strip('"') == name:
            return group
    raise LibertyError(f"{path}: no cell {name}")


def find_timing(library, path, cell_name, related, pin_name, kind="combinational"):
    cell_group = find_cell(library, path, cell_name)
    for pin_group in cell_group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') != pin_name:
            continue
        for group in pin_group.get_groups("timing"):
            found = str(group["timing_type"] or "combinational").strip('"')
            if str(group["related_pin"]).strip('"') == related and found == kind:
                return group
    what = "arc" if kind == "combinational" else f"{kind} arc"
    raise LibertyError(f"{path}: {cell_name} has no {what} from {related} to {pin_name}")


def table(path, timing_group, name):
    group = timing_group.get_group(name)
    if group is None:
        raise LibertyError(f"{path}: arc has no {name} table")
    try:
        transitions = [float(value) for value in group.get_array("index_1")[0]]
        loads = [float(value) for value in group.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in group.get_array("values")]
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise LibertyError(f"{path}: bad {name} table: {error}") from None
    if len(values) != len(transitions) or any(len(row) != len(loads) for row in values):
        raise LibertyError(
            f"{path}: {name} table is {len(values)} rows, not {len(transitions)} by {len(loads)}")
    return transitions, loads, values
