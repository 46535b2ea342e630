"""A pad's own bench deck on our extracted pad and on the nearest sg13g2_io cells, side by side."""
import argparse
import csv
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import ROOT, corners, raw, spice
from .characterise import KIT, jobs_default, shown
from .files import replacing

LIMITS = ROOT / "signoff/bridgepads.limits.toml"
WORK = ROOT / "build/compare"
TABLE = "doc/reports/compare_{cell}.csv"
COLUMNS = ["figure", "corner", "load", "cell", "value"]
RELATIVE = 0.01
# rebuilt and checked by make test; every corner would leave CI too little of its budget
CI_CORNERS = ("typ_1p20V_3p30V_25C", "typ_1p20V_1p60V_25C")

KIT_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
DIODE_MODELS = "libs.tech/ngspice/models/diodes.lib"
KIT_DIODES = ("dantenna", "dpantenna")
# the kit's pad supplies on the bench's nets
KIT_NETS = {"iovdd": "vddio", "iovss": "vss"}
DUT = "xdut"
# the end of a deck cut short
CLOSING = "quit\n.endc\n\n.end\n"


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    cell: str
    bench: str
    kit_cells: tuple
    # our inner nets that the deck probes, and the kit cells' nets of the same role
    probes: dict
    # the compared runs of the deck end before this line
    end: str
    # the runs from this line on keep the kit's diode models, which stop ngspice only in the runs before it
    diodes_from: str
    # sentences for the datasheet about this bench's figures on the kit's cells
    notes: tuple = ()


COMPARISONS = {
    "bp_pad_out_standard": Comparison(
        cell="bp_pad_out_standard", bench="out_standard",
        kit_cells=("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA"),
        probes={"pg": "pgate", "ng": "ngate"}, end="* Power-up runs", diodes_from="* hi-Z run",
        notes=("The deck reads VOH and VOL 12 and 16 ns after its 3 mA load current is reached, and a pad that "
               "has not settled by then reads low, the more so at the larger load. The DC rows give the settled "
               "figures of a separate operating point of each cell with 3 mA into and out of the pad. A pad "
               "that cannot carry 3 mA reads beyond the other rail there (VOL above vddio, VOH below vss), "
               "where a protection diode takes the current, as the kit's 16 mA pad does at "
               "slow_1p08V_1p60V_125C.",
               "The deck's gmin of 1e-11 S lies across every diode junction, so each junction adds 10 pA for "
               "every volt across it to the currents at rest.")),
}


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    unit: str
    form: str


# printed by the deck
DECK_FIGURES = [
    Figure("tplh_ns", "delay, pad rising", "ns", "{:.3f}"),
    Figure("tphl_ns", "delay, pad falling", "ns", "{:.3f}"),
    Figure("tr_ns", "rise time, 10 to 90 %", "ns", "{:.3f}"),
    Figure("tf_ns", "fall time, 90 to 10 %", "ns", "{:.3f}"),
    Figure("tnov_r_ns", "gate gap, pad rising", "ns", "{:.3f}"),
    Figure("tnov_f_ns", "gate gap, pad falling", "ns", "{:.3f}"),
    Figure("idd_5mhz_ma", "average vddio current at 5 MHz", "mA", "{:.3f}"),
    Figure("vol_3ma_v", "VOL, 3 mA into the pad", "V", "{:.3f}"),
    Figure("voh_drop_3ma_v", "vddio less VOH, 3 mA out of the pad", "V", "{:.3f}"),
    Figure("hiz_leak_ua", "hi-Z pad current, largest", "uA", "{:.3g}"),
]
# taken from the deck's raw files
RAW_FIGURES = [
    Figure("idd_core_5mhz_ua", "average vdd current at 5 MHz", "uA", "{:.2f}"),
    Figure("hiz_rest_ua", "hi-Z pad current at rest", "uA", "{:.3g}"),
    Figure("pad_cap_pf", "pad capacitance, driver off", "pF", "{:.3f}"),
]
# the operating point of each cell at each corner
DC_FIGURES = [
    Figure("vol_dc_v", "VOL, 3 mA into the pad, DC", "V", "{:.3f}"),
    Figure("voh_drop_dc_v", "vddio less VOH, 3 mA out of the pad, DC", "V", "{:.3f}"),
]
AREA = Figure("area_um2", "cell area", "um2", "{:.0f}")
FIGURES = {figure.name: figure for figure in DECK_FIGURES + RAW_FIGURES + DC_FIGURES + [AREA]}
# the deck's load current for VOL and VOH
DC_LOAD_AMPS = 3e-3
EVERY_CORNER = "all"
NO_LOAD = "-"


# numbers

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise CompareError(f"{text!r} is not a SPICE number")
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


# the kit's files

def kit_files(kit):
    if kit != KIT:
        raise CompareError(f"kit {kit}: the comparison reads the sg13g2_io cells and diode models of {KIT}, "
                           f"not those of {kit}")
    try:
        root = spice.pdk_root() / KIT
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None
    files = {"netlist": root / KIT_NETLIST, "lef": root / KIT_LEF, "diodes": root / DIODE_MODELS}
    for kind, path in files.items():
        if not path.is_file():
            raise CompareError(f"no kit {kind} {path}: PDK_ROOT must hold {KIT} with its sg13g2_io library")
    return files


def subckt_ports(text, cell, where):
    """The port list of one subcircuit of a netlist."""
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise CompareError(f"{where} has no subcircuit {cell}")
    if len(found) > 1:
        raise CompareError(f"{where} defines {cell} {len(found)} times")
    return [word for word in found[0].split() if "=" not in word]


def lef_area(path, macro):
    text = Path(path).read_text()
    block = re.search(rf"(?ms)^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", text)
    if not block:
        raise CompareError(f"{shown(path)} has no macro {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1], re.M)
    if not size:
        raise CompareError(f"{shown(path)}: macro {macro} has no SIZE")
    return float(size[1]) * float(size[2])


# the kit's diodes as capacitors

MODEL_LINE = re.compile(r"(?im)^\.model\s+(\w+)\s+d\s*\((.*)\)\s*$")
MODEL_PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s)]+)")


def diode_models(text):
    """Zero-bias junction capacitance of each diode model, per unit of its area factor."""
    found = {}
    for name, body in MODEL_LINE.findall(text):
        parameters = {key.lower(): value for key, value in MODEL_PARAMETER.findall(body)}
        value = parameters.get("cj0", parameters.get("cj"))
        if value is None:
            raise CompareError(f"diode model {name} gives no cj0 or cj")
        found[name.lower()] = spice_number(value)
    return found


def capacitor_subckt(text, diode, where):
    """The kit's diode subcircuit with its diodes replaced by one capacitor of their zero-bias sum."""
    block = re.search(rf"(?ims)^\.subckt\s+{diode}\s.*?^\.ends\b[^\n]*$", text)
    if not block:
        raise CompareError(f"{where} has no subcircuit {diode}")
    models = diode_models(text)
    lines = block[0].splitlines()
    nodes = lines[0].split()[2:4]
    kept, terms = [lines[0]], []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "d":
            model = words[3].lower()
            area = [word.split("=", 1)[1] for word in words[4:] if word.lower().startswith("area=")]
            if model not in models or len(area) != 1:
                raise CompareError(f"{where}: can't read the diode line {line.strip()!r} of {diode}")
            terms.append(f"{models[model]:.6g}*({area[0]})")
        elif words[0].lower() in (".param", ".params"):
            kept.append(line)
        else:
            raise CompareError(f"{where}: unexpected line {line.strip()!r} in {diode}")
    if not terms:
        raise CompareError(f"{where}: {diode} has no diode")
    kept.append(f"C1 {nodes[0]} {nodes[1]} {{{' + '.join(terms)}}}")
    return "\n".join(kept + [lines[-1]])


def diode_capacitors(path):
    text = Path(path).read_text()
    lines = [f"* the kit's {' and '.join(KIT_DIODES)} as linear capacitors at zero bias, from {path}"]
    return "\n".join(lines + [capacitor_subckt(text, diode, shown(path)) for diode in KIT_DIODES]) + "\n"


# decks

def compared_runs(deck, comparison):
    """The deck up to its end line, without the element lines that reach into our cell."""
    if comparison.end not in deck:
        raise CompareError(f"benches/{comparison.bench}.sp has no line {comparison.end!r}, where the compared "
                           f"runs end")
    head = deck[:deck.index(comparison.end)]
    netlist, marker, control = head.partition("\n.control\n")
    if not marker:
        raise CompareError(f"benches/{comparison.bench}.sp has no .control block before {comparison.end!r}")
    kept = [line for line in netlist.splitlines()
            if not (line[:1].isalpha() and line.split()[0].lower() != DUT and f"{DUT}." in line.lower())]
    return "\n".join(kept) + marker + control + CLOSING


def dut_line(deck, bench):
    lines = [line for line in deck.splitlines() if line.split()[:1] and line.split()[0].lower() == DUT]
    if len(lines) != 1:
        raise CompareError(f"benches/{bench}.sp: {len(lines)} instances named {DUT}, expected one")
    return lines[0]


def kit_deck(deck, comparison, kit_cell, ports):
    """The deck with a kit cell in place of ours and the kit's names for the probed nets."""
    line = dut_line(deck, comparison.bench)
    bench_nets = line.split()[1:-1]
    nets = [KIT_NETS.get(port.lower(), port.lower()) for port in ports]
    missing = [port for port, net in zip(ports, nets) if net not in bench_nets]
    if missing:
        raise CompareError(f"{kit_cell}: port {', '.join(missing)} has no net on bench {comparison.bench}")
    deck = deck.replace(line, f"{DUT} {' '.join(nets)} {kit_cell}")

    def probe(match):
        net = match[1].lower()
        if net not in comparison.probes:
            raise CompareError(f"bench {comparison.bench} probes {DUT}.{match[1]}, which has no counterpart "
                               f"in {kit_cell}")
        return f"{DUT}.{comparison.probes[net]}"

    return re.sub(rf"(?i)\b{DUT}\.([\w.]+)", probe, deck)


def without_diode_library(header):
    lines = header.splitlines()
    kept = [line for line in lines if "cornerDIO.lib" not in line]
    if len(kept) != len(lines) - 1:
        raise CompareError("the corner header has no single line of the kit's diode library")
    return "\n".join(kept) + "\n"


def compose(deck, header, cload, cells):
    title, rest = deck.split("\n", 1)
    return f"{title}\n{header}.param cload={cload}\n{cells}{rest}"


@dataclass(frozen=True)
class Run:
    cell: str
    corner: object
    load: str
    # (name, deck) of each ngspice session, one folder each
    sessions: tuple

    @property
    def folder(self):
        return Path(self.corner.name) / ("dc" if self.load == NO_LOAD else self.load) / self.cell


def split(deck, comparison):
    """The compared runs as two decks, before and from the runs that keep the kit's diodes."""
    netlist, marker, control = deck.partition("\n.control\n")
    if comparison.diodes_from not in control:
        raise CompareError(f"benches/{comparison.bench}.sp has no line {comparison.diodes_from!r} before "
                           f"{comparison.end!r}")
    index = control.index(comparison.diodes_from)
    return netlist + marker + control[:index] + CLOSING, netlist + marker + control[index:]


def dc_deck(deck, title, header, cells):
    """Two copies of the cell as the deck wires it, one sinking and one sourcing the load current."""
    line = dut_line(deck, "the deck")
    nets, cell = line.split()[1:-1], line.split()[-1]
    options = [text for text in deck.splitlines() if text.lower().startswith(".option")]
    copies = []
    for side in ("low", "high"):
        renamed = [f"{net}_{side}" if net in ("c2p", "pad") else net for net in nets]
        copies.append(f"xdut_{side} {' '.join(renamed)} {cell}")
    return "\n".join([
        title, header.rstrip("\n"), cells.rstrip("\n"), *options, *copies,
        "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vvddio vddio 0 {vddio}", "vc2p_en c2p_en 0 {vdd}",
        "vc2p_low c2p_low 0 0", "vc2p_high c2p_high 0 {vdd}",
        f"iload_low vss pad_low {DC_LOAD_AMPS:g}", f"iload_high pad_high vss {DC_LOAD_AMPS:g}",
        ".control", "op",
        "let vol_dc_v = v(pad_low)", "let voh_drop_dc_v = v(vddio)-v(pad_high)",
        "print vol_dc_v", "print voh_drop_dc_v", "quit", ".endc", ".end", "",
    ])


def bench_loads(bench, limits=LIMITS):
    rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    loads = []
    for row in rows:
        if row.get("figure", "").startswith(f"{bench}."):
            for load in row.get("at", {}).get("cload", []):
                if load not in loads:
                    loads.append(load)
    if not loads:
        raise CompareError(f"no row of bench {bench} in {shown(limits)} gives its loads (at = {{cload = ...}})")
    return loads


def plan(comparison, chosen, netlist, kit):
    """Every run, checked and composed before the first simulation.

    Our pad runs the compared runs in one session. A kit cell runs those before diodes_from with its
    diodes as capacitors and the rest with the kit's diode models, in two sessions.
    """
    files = kit_files(kit)
    deck_path = ROOT / "benches" / f"{comparison.bench}.sp"
    if not deck_path.is_file():
        raise CompareError(f"no deck {shown(deck_path)}")
    if not Path(netlist).is_file():
        raise CompareError(f"no netlist {shown(netlist)}: run `make extract` first")
    deck = compared_runs(deck_path.read_text(), comparison)
    ours = dut_line(deck, comparison.bench).split()[-1]
    if ours != comparison.cell:
        raise CompareError(f"benches/{comparison.bench}.sp instantiates {ours}, not {comparison.cell}")

    kit_text = files["netlist"].read_text()
    capacitors = diode_capacitors(files["diodes"])
    kit_include = f".include {files['netlist']}\n"
    decks = {comparison.cell: (deck, f".include {Path(netlist).resolve()}\n")}
    for kit_cell in comparison.kit_cells:
        ports = subckt_ports(kit_text, kit_cell, shown(files["netlist"]))
        decks[kit_cell] = (kit_deck(deck, comparison, kit_cell, ports), kit_include)

    loads = bench_loads(comparison.bench)
    runs = []
    for corner in chosen:
        header = spice.header(corner)
        for load in loads:
            for cell, (text, cells) in decks.items():
                if cell == comparison.cell:
                    sessions = (("bench", compose(text, header, load, cells)),)
                else:
                    before, after = split(text, comparison)
                    sessions = (("capacitors", compose(before, without_diode_library(header), load,
                                                       capacitors + cells)),
                                ("diodes", compose(after, header, load, cells)))
                runs.append(Run(cell, corner, load, sessions))
        for cell, (text, cells) in decks.items():
            title = f"{cell} at {corner.name}: operating points with {DC_LOAD_AMPS * 1e3:g} mA into and out of the pad"
            runs.append(Run(cell, corner, NO_LOAD, (("op", dc_deck(text, title, header, cells)),)))
    return runs, files, deck


# figures from the raw files

def window(deck, name):
    """from and to of one meas line of the deck."""
    match = re.search(rf"(?im)^meas\s+tran\s+{name}\s.*\bfrom=(\S+)\s+to=(\S+)", deck)
    if not match:
        raise CompareError(f"the deck has no meas {name} with from= and to=")
    return spice_number(match[1]), spice_number(match[2])


def vector(vectors, name, path):
    if name not in vectors:
        raise CompareError(f"{shown(path)} has no vector {name}")
    return vectors[name]


def average(time, values, start, stop):
    """Time average between start and stop, by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise CompareError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return numpy.trapezoid(samples, points) / (stop - start)


def at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise CompareError(f"time {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return numpy.interp(when, time, values)


def raw_figures(deck, switching_folder, hiz_folder):
    functional = Path(switching_folder) / "functional.raw"
    hiz = Path(hiz_folder) / "hiz.raw"
    try:
        switching = raw.read(functional)
        held = raw.read(hiz)
    except raw.RawError as error:
        raise CompareError(str(error)) from None

    # the vdd current over the deck's own window of the vddio current
    start, stop = window(deck, "vddio_avg_a")
    time = vector(switching, "time", functional)
    core = -1e6 * average(time, vector(switching, "i(vvdd)", functional), start, stop)

    # the pad is held low, then high; it is charged between the two windows
    low_from, low_to = window(deck, "hiz_low_a")
    high_from, high_to = window(deck, "hiz_high_a")
    time = vector(held, "time", hiz)
    current = vector(held, "i(vpad)", hiz)
    pad = vector(held, "v(pad)", hiz)
    rest = 1e6 * max(abs(at(time, current, low_to)), abs(at(time, current, high_to)))
    swing = at(time, pad, high_from) - at(time, pad, low_to)
    charge = average(time, current, low_to, high_from) * (high_from - low_to)
    if not swing > 0 or not charge > 0:
        raise CompareError(f"{shown(hiz)}: the pad took {charge:g} C for a swing of {swing:g} V")
    return {"idd_core_5mhz_ua": core, "hiz_rest_ua": rest, "pad_cap_pf": 1e12 * charge / swing}


def simulate(run, work, deck):
    """The rows of one run; deck is the compared runs, whose meas lines give the raw files' windows."""
    where = f"{run.cell} at {run.corner.name}, {run.load}"
    printed, folders = {}, []
    for name, text in run.sessions:
        folder = Path(work) / run.folder / name
        try:
            log = spice.run(text, folder, run.cell)
        except spice.SpiceError as error:
            raise CompareError(f"{where}: {error}") from None
        printed.update(spice.figures(log))
        folders.append(folder)

    wanted = DC_FIGURES if run.load == NO_LOAD else DECK_FIGURES
    missing = [figure.name for figure in wanted if figure.name not in printed]
    if missing:
        raise CompareError(f"{where}: no {', '.join(missing)} was printed (see {shown(folders[-1])})")
    found = {figure.name: printed[figure.name] for figure in wanted}
    if run.load != NO_LOAD:
        found.update(raw_figures(deck, folders[0], folders[-1]))
    return [{"figure": name, "corner": run.corner.name, "load": run.load, "cell": run.cell, "value": value}
            for name, value in found.items()]


def simulate_all(runs, work, jobs, deck):
    if jobs < 1:
        raise CompareError(f"--jobs {jobs}: at least one worker is needed")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run, work, deck) for run in runs]
        rows, errors = [], []
        for future in futures:
            try:
                rows += future.result()
            except CompareError as error:
                errors.append(str(error))
    if errors:
        raise CompareError("\n".join(errors))
    return rows


def area_rows(comparison, files, lef):
    cells = [(comparison.cell, lef)] + [(kit_cell, files["lef"]) for kit_cell in comparison.kit_cells]
    return [{"figure": AREA.name, "corner": EVERY_CORNER, "load": NO_LOAD, "cell": cell,
             "value": lef_area(path, cell)} for cell, path in cells]


# the table

def write_table(path, rows, command):
    with replacing(path, newline="") as handle:
        handle.write(f"# made by: {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            figure = FIGURES[row["figure"]]
            writer.writerow([row["figure"], row["corner"], row["load"], row["cell"], figure.form.format(row["value"])])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no comparison table {shown(path)}: run `make compare`")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# made by: "):
        raise CompareError(f"{shown(path)}: the first line must name the command that made it")
    reader = csv.reader(lines[1:])
    if next(reader, None) != COLUMNS:
        raise CompareError(f"{shown(path)}: the header must be {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, 3):
        if len(fields) != len(COLUMNS):
            raise CompareError(f"{shown(path)}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        if row["figure"] not in FIGURES:
            raise CompareError(f"{shown(path)}:{number}: unknown figure {row['figure']}")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise CompareError(f"{shown(path)}:{number}: value {row['value']} is no number") from None
        rows.append(row)
    if not rows:
        raise CompareError(f"{shown(path)} has no figures")
    return lines[0][len("# made by: "):], rows


def differences(committed, fresh):
    """Lines for each figure of the fresh run that the committed table gives otherwise or lacks, and for
    each committed figure at the fresh run's corners that the run lacks."""
    corners_run = {row["corner"] for row in fresh}
    old = {key(row): row for row in committed if row["corner"] in corners_run}
    new = {key(row): row for row in fresh}
    found = []
    for item in sorted(old.keys() | new.keys()):
        figure, corner, load, cell = item
        where = f"{figure} of {cell} at {corner}, {load}"
        if item not in new:
            found.append(f"{where}: in the committed table but not in the run")
        elif item not in old:
            found.append(f"{where}: in the run but not in the committed table")
        else:
            form = FIGURES[figure].form
            a, b = old[item]["value"], new[item]["value"]
            if form.format(a) != form.format(b) and abs(a - b) > RELATIVE * max(abs(a), abs(b)):
                found.append(f"{where}: committed {form.format(a)}, the run gives {form.format(b)}")
    return found


def check(committed, fresh):
    """differences, and a line if the committed table lacks a Liberty corner."""
    full = {corner.name for corner in corners.liberty_corners()}
    held = {row["corner"] for row in committed} - {EVERY_CORNER}
    found = []
    if held != full:
        found.append(f"the committed table holds {', '.join(sorted(held)) or 'no corner'}, not every Liberty corner")
    return found + differences(committed, fresh)


def key(row):
    return row["figure"], row["corner"], row["load"], row["cell"]


def nearer(ours, kit):
    """The kit cell whose figure lies nearer ours, as (cell, value); the first on a tie."""
    return min(kit.items(), key=lambda item: abs(item[1] - ours))


def ratio_text(ours, kit):
    cell, value = nearer(ours, kit)
    if value == 0 or ours * value < 0:
        return "no ratio"
    return f"{ours / value:#.3g} ({short_name(cell)})"


def short_name(kit_cell):
    match = re.search(r"(\d+mA)$", kit_cell)
    return match[1].replace("mA", " mA") if match else kit_cell


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.compare")
    parser.add_argument("cell", help=f"one of {', '.join(COMPARISONS)}")
    parser.add_argument("--corner", help="comma-separated Liberty corners (default: all five, or with --check "
                                         "those of CI)")
    parser.add_argument("--netlist", help="our extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--lef", help="our LEF, for the area (default lef/CELL.lef)")
    parser.add_argument("--kit", help="the kit (default: the one that the limits name)")
    parser.add_argument("--out", help=f"the table to write (default {TABLE.format(cell='CELL')})")
    parser.add_argument("--check", help="compare the run with this committed table instead of writing one")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)

    try:
        comparison = COMPARISONS.get(args.cell)
        if comparison is None:
            raise CompareError(f"{args.cell} has no kit comparison; known: {', '.join(COMPARISONS)}")
        kit = args.kit or tomllib.loads(LIMITS.read_text()).get("kit")
        names = args.corner.split(",") if args.corner else list(CI_CORNERS) if args.check else None
        chosen = corners.choose(corners.liberty_corners(), names, "Liberty corner")
        netlist = Path(args.netlist) if args.netlist else ROOT / f"build/extracted/{args.cell}.spice"
        lef = Path(args.lef) if args.lef else ROOT / f"lef/{args.cell}.lef"
        runs, files, deck = plan(comparison, chosen, netlist, kit)
        rows = area_rows(comparison, files, lef)
        rows += simulate_all(runs, Path(args.work) / args.cell, args.jobs or jobs_default(), deck)
        if args.check:
            _, committed = read_table(args.check)
            found = check(committed, rows)
            for line in found:
                print(f"compare: {line}", file=sys.stderr)
            if found:
                print(f"compare: {shown(args.check)} is stale; remake it with `make compare`", file=sys.stderr)
                return 1
            print(f"compare: {len(runs)} runs at {', '.join(corner.name for corner in chosen)} agree with "
                  f"{shown(args.check)}")
            return 0
        out = Path(args.out) if args.out else ROOT / TABLE.format(cell=args.cell)
        command = f"python -m bridgepads.compare {args.cell}"
        if args.corner:
            command += f" --corner {args.corner}"
        write_table(out, rows, command)
        print(f"wrote {shown(out)} from {len(runs)} runs")
        return 0
    except (CompareError, corners.CornerError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
