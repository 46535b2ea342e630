"""Liberty characterisation of the bridgepads cells on our own ngspice decks."""
import argparse
import itertools
import math
import os
import re
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, corners, liberty, spice
from .files import write_beside
from .ports import ground as ground_port, table as port_table

KIT = "ihp-sg13g2"
NETLIST = "build/extracted/{cell}.spice"
LAYOUT = "build/gds/{cell}.gds"
OUT = "build/lib"
WORK = "build/characterise"
PR_BOUNDARY = ((189, 0), (189, 4))

# input transitions (ns, 10 to 90 %) and loads (pF), by pad side or core side
TRANSITIONS = {"pad": (0.1, 1.0, 5.0), "core": (0.02, 0.25, 2.5)}
LOADS = {"pad": (1.0, 30.0, 50.0, 60.0), "core": (0.002, 0.008, 0.025, 0.06)}

START_NS = 0.1
SETTLED = 0.02
STEPS = 200
OPTIONS = "method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16"

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"

# pull that parks a disabled pad on a rail, and its release before an enable edge
PULL_SIEMENS = 0.1
RELEASE_NS = 0.1
# time for the data input to change while the pad is disabled
GAP_NS = 1.0
# share of its swing within which a released output gate counts as off
OFF = 0.1
# pad drive for the pin capacitance, open in every other run
OPEN_OHMS = 1e15
DRIVE_OHMS = 1.0
HOLD_NS = 2.0


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str = "positive_unate"
    # levels of the other inputs while the related pin switches, as (pin, 0 or 1) pairs
    when: tuple = ()
    kind: str = COMBINATIONAL

    def level(self, name):
        return dict(self.when).get(name, 0)


@dataclass(frozen=True)
class Stage:
    """Gate nets of the PMOS pull-up and the NMOS pull-down that drive a three-state pin."""
    pull_up: str
    pull_down: str
    supply: str = "vddio"


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    arcs: tuple
    about: str = ""
    settle_ns: float = 4.0
    # more settling time for each pF of load, where the load sets the output's time constant
    settle_ns_per_pf: float = 0.0
    # output loads in pF where the side's own grid does not fit the cell
    loads: tuple = ()
    # Liberty level_shifter_type of a level shifter
    level_shifter: str = ""
    # input states that never occur, each as (pin, level) pairs; they get no leakage state
    illegal: tuple = ()
    # output stage of the three-state pin, whose gates time the disable arcs
    stage: Stage = None
    # pins that are bond pads
    pad_pins: tuple = ()
    # simulator options and largest time step where the defaults do not serve the cell
    options: str = OPTIONS
    max_step_ns: float = 0.0

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise CharacteriseError(f"{self.name} has no pin {name}")

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    @property
    def ground(self):
        return ground_port(self.pins)

    @property
    def supplies(self):
        return [pin for pin in self.pins if pin.direction in ("power", "ground")]

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output" or (pin.direction == "inout" and pin.function)]

    @property
    def three_state(self):
        return [pin for pin in self.outputs if pin.three_state]


CELLS = {
    "bp_schmitt": Cell(
        name="bp_schmitt",
        pins=port_table("bp_schmitt"),
        arcs=(Arc("a", "y"),),
        about="a latch-based Schmitt trigger on vddio whose output is shifted down to vdd",
    ),
    "bp_level_up": Cell(
        name="bp_level_up",
        pins=port_table("bp_level_up"),
        arcs=(
            Arc("a", "y", when=(("rst", 0),)),
            Arc("a", "y_n", "negative_unate", when=(("rst", 0),)),
            Arc("rst", "y", "negative_unate", when=(("a", 1),)),
            Arc("rst", "y_n", when=(("a", 1),)),
        ),
        about=("a level shifter from vdd up to vddio, whose reset input rst, on vddio, holds y low and "
               "y_n high while vdd is absent"),
        settle_ns=6.0,
        # up to twice the gate of the P-gate driver stage assumed for the pads (about 66 fF)
        loads=(0.005, 0.02, 0.06, 0.12),
        level_shifter="LH",
    ),
    "bp_level_down": Cell(
        name="bp_level_down",
        pins=port_table("bp_level_down"),
        arcs=(Arc("a", "y"),),
        about=("a level shifter from vddio down to vdd, which makes N_EN from P_D in the improved pad: "
               "an HV inverter on vdd reads a and an LV inverter drives y"),
        level_shifter="HL",
    ),
    "bp_nonoverlap": Cell(
        name="bp_nonoverlap",
        pins=port_table("bp_nonoverlap"),
        arcs=(
            Arc("p", "pg", when=(("n", 0),)),
            Arc("n", "ng", when=(("p", 1),)),
        ),
        about=("the break-before-make stage of the standard pad on vddio: pg follows p and ng follows n, "
               "but the PMOS gate pg falls only after ng has fallen and ng rises only after pg has risen"),
        settle_ns=6.0,
        loads=(0.005, 0.02, 0.06, 0.12),
        illegal=((("p", 0), ("n", 1)),),
    ),
    "bp_pad_out_standard": Cell(
        name="bp_pad_out_standard",
        pins=port_table("bp_pad_out_standard"),
        arcs=(
            Arc("c2p", "pad", when=(("c2p_en", 1),)),
            Arc("c2p_en", "pad", kind=ENABLE),
            Arc("c2p_en", "pad", "negative_unate", kind=DISABLE),
        ),
        about=("the standard three-state output pad: c2p and c2p_en are gated on vdd, shifted up to vddio, "
               "passed through bp_nonoverlap and drive the output pair, and a vdd detector keeps the pad "
               "in high impedance while vdd is absent"),
        # at slow_1p08V_1p60V_125C the pad settles within 2 % about 8 ns after the edge at 1 pF
        # and 27 ns after it at 60 pF
        settle_ns=10.0,
        settle_ns_per_pf=0.42,
        stage=Stage("pg", "ng"),
        pad_pins=("pad",),
        # Without the first plain Newton pass an operating point takes 0.3 s in place of 1.6 s.
        # trtol=0.5 and a 2 ns step limit, in place of the edge, save 40 % of the run time and move
        # no delay or slew by more than 0.7 % from signoff's options with a 0.02 ns limit (at the
        # grid's two extreme points, slow_1p08V_1p60V_125C).
        options="method=gear trtol=0.5 reltol=1e-3 chgtol=1e-16 noopiter",
        max_step_ns=2.0,
    ),
}


def find_cell(name):
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise CharacteriseError(f"unknown cell {name} (known: {known})")
    return CELLS[name]


@dataclass
class Grid:
    transitions: tuple
    loads: tuple

    @property
    def points(self):
        return list(itertools.product(range(len(self.transitions)), range(len(self.loads))))


def grid(cell, arc):
    related, pin = cell.pin(arc.related), cell.pin(arc.pin)
    return Grid(TRANSITIONS[related.side], cell.loads or LOADS[pin.side])


@dataclass
class ArcResult:
    arc: Arc
    grid: Grid
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_energy: dict
    fall_energy: dict


@dataclass
class CellResult:
    cell: Cell
    corner: corners.Corner
    area: float
    leakage: dict
    capacitance: dict
    arcs: list = field(default_factory=list)

    @property
    def cell_leakage(self):
        return max(sum(by_supply.values()) for by_supply in self.leakage.values())


# netlist and layout

def read_subckt(cell, path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell.name}: no netlist {path}")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    closed = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and ports is not None:
            closed = True
            break
    if ports is None:
        raise CharacteriseError(f"{cell.name}: {path} holds no .subckt {cell.name}")
    if not closed:
        raise CharacteriseError(f"{cell.name}: {path} has no .ends for {cell.name}")
    if ports != cell.ports:
        raise CharacteriseError(
            f"{cell.name}: {path} has ports {' '.join(ports)}, expected {' '.join(cell.ports)}")
    return path


def layout_area(cell, path):
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell.name}: no layout {path} (give --area until it exists)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CharacteriseError(f"{cell.name}: can't read {path}: {error}") from None
    top = layout.cell(cell.name)
    if top is None:
        raise CharacteriseError(f"{cell.name}: {path} has no cell {cell.name}")

    box = kdb.Box()
    for layer, datatype in PR_BOUNDARY:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box += top.bbox_per_layer(index)
    if box.empty():
        raise CharacteriseError(f"{cell.name}: {path} has no prBoundary in {cell.name}")
    return box.width() * layout.dbu * box.height() * layout.dbu


def check_kit(limits):
    try:
        kit = tomllib.loads(Path(limits).read_text()).get("kit")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits}: {error}") from None
    if kit != KIT:
        raise CharacteriseError(f"{limits}: kit {kit}, but the characteriser is for {KIT}")


# deck

def swing(cell, pin, corner):
    supply = cell.pin(pin.supply).name
    if supply == "vdd":
        return corner.vdd
    if supply == "vddio":
        return corner.vddio
    raise CharacteriseError(f"{cell.name}: no voltage for supply {supply} of pin {pin.name}")


def supply_voltage(name, corner):
    return {"vdd": corner.vdd, "vddio": corner.vddio}.get(name, 0.0)


def label(n, i, j):
    return f"x{n}_{i}_{j}"


def windows(cell, transition, load=0.0):
    edge = transition / 0.8
    length = edge + cell.settle_ns + cell.settle_ns_per_pf * load + transition
    first = START_NS
    second = first + length
    return edge, length, first, second


def deck(cell, corner, netlist):
    lines = [f"* {cell.name} characterisation at {corner.name}", spice.header(corner).rstrip()]
    levels = {pin.name: swing(cell, pin, corner) for pin in cell.inputs}
    params = [f"{pin.name}_dc=0 {pin.name}_low=0 {pin.name}_high={levels[pin.name]:g}" for pin in cell.inputs]
    params += ["slew=1n", "settle=1n", "t0=0.1n", "edge='slew/0.8'"]
    params += [f"load_{pin.name}=1f" for pin in cell.outputs]
    lines.append(".param " + " ".join(params))
    lines.append(f".include {Path(netlist).resolve()}")

    for pin in cell.supplies:
        value = "0" if pin.direction == "ground" else f"{{{pin.name}}}"
        lines.append(f"Vsupply_{pin.name} {pin.name} 0 {value}")
    # an input that does not switch in an arc gets low = high = its level
    for pin in cell.inputs:
        low, high = f"{{{pin.name}_low}}", f"{{{pin.name}_high}}"
        lines.append(
            f"Vin_{pin.name} {pin.name} 0 dc {{{pin.name}_dc}} pwl(0 {low} {{t0}} {low} {{t0+edge}} {high} "
            f"{{t0+edge+settle}} {high} {{t0+2*edge+settle}} {low})")
    for pin in cell.outputs:
        lines.append(f"Cload_{pin.name} {pin.name} 0 {{load_{pin.name}}}")
    for pin in cell.three_state:
        lines += three_state_fixture(cell, pin)
    lines.append(f"Xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(f".option {cell.options}")

    lines.append(".control")
    for n, arc in enumerate(cell.arcs):
        lines += arc_commands(cell, corner, n, arc)
    lines += capacitance_commands(cell, corner)
    lines += leakage_commands(cell, corner)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_commands(cell, corner, n, arc):
    if arc.kind == ENABLE:
        return three_state_commands(cell, corner, n, arc)
    if arc.kind == DISABLE:
        # timed in the runs of its enable arc
        disable_partner(cell, arc)
        return []
    if arc.kind != COMBINATIONAL:
        raise CharacteriseError(f"{cell.name}: arc {arc.related} to {arc.pin} is of unknown kind {arc.kind}")
    related, pin = cell.pin(arc.related), cell.pin(arc.pin)
    high_in, high_out = swing(cell, related, corner), swing(cell, pin, corner)
    points = grid(cell, arc)
    first_edge = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    commands = []
    for other in cell.inputs:
        level = high_in if other is related else arc.level(other.name) * swing(cell, other, corner)
        commands += [f"alterparam {other.name}_low={0 if other is related else level:g}",
                     f"alterparam {other.name}_high={level:g}"]
    for i, j in points.points:
        transition, load = points.transitions[i], points.loads[j]
        edge, length, first, second = windows(cell, transition, load)
        finish = second + length + START_NS
        name = label(n, i, j)
        commands += [
            f"alterparam slew={transition:g}n",
            f"alterparam settle={length - edge:g}n",
            f"alterparam t0={first:g}n",
            f"alterparam load_{pin.name}={load:g}p",
            "reset",
            tran(cell, finish, edge),
        ]
        for k, (start, output) in enumerate(((first, first_edge[0]), (second, first_edge[1])), 1):
            stop = start + length
            input_edge = "rise=1" if k == 1 else "fall=1"
            output_edge = f"{output}=1"
            low, high = (0.1, 0.9) if output == "rise" else (0.9, 0.1)
            commands += [
                f"meas tran {name}_{output}_delay trig v({related.name}) val={high_in / 2:g} {input_edge} "
                f"targ v({pin.name}) val={high_out / 2:g} {output_edge}",
                f"meas tran {name}_{output}_slew trig v({pin.name}) val={low * high_out:g} {output_edge} "
                f"targ v({pin.name}) val={high * high_out:g} {output_edge}",
                f"meas tran {name}_{output}_end find v({pin.name}) at={stop:g}n",
                f"meas tran {name}_{output}_charge integ i(vin_{related.name}) from={start:g}n to={stop:g}n",
            ]
            for supply in cell.supplies:
                if supply.direction == "power":
                    commands.append(
                        f"meas tran {name}_{output}_{supply.name} integ i(vsupply_{supply.name}) "
                        f"from={start:g}n to={stop:g}n")
    return commands


def tran(cell, finish, edge):
    step = cell.max_step_ns or min(edge, finish / STEPS * 10)
    return f"tran {finish / STEPS:g}n {finish:g}n 0 {step:g}n"


# three-state pins

def three_state_fixture(cell, pin):
    """Pulls that park the disabled pin on either rail, and a source that drives it for its capacitance."""
    name, supply = pin.name, pin.supply
    return [
        f"Vpull_low_{name} pull_low_{name} 0 pwl(0 0 1 0)",
        f"Vpull_high_{name} pull_high_{name} 0 pwl(0 0 1 0)",
        f"Bpull_{name} {name} 0 i=v(pull_low_{name})*v({name})+v(pull_high_{name})*(v({name})-v({supply}))",
        f"Vdrive_{name} drive_{name} 0 pwl(0 0 1 0)",
        f"Rdrive_{name} {name} drive_{name} {OPEN_OHMS:g}",
    ]


def data_input(cell, pin):
    if pin.function not in [other.name for other in cell.inputs]:
        raise CharacteriseError(f"{cell.name}: three-state pin {pin.name} needs one input as its function, "
                                f"not {pin.function!r}")
    return cell.pin(pin.function)


def disable_partner(cell, arc):
    """The disable arc of an enable arc, or the reverse; the two share their runs."""
    wanted = DISABLE if arc.kind == ENABLE else ENABLE
    partners = [other for other in cell.arcs
                if other.kind == wanted and (other.related, other.pin) == (arc.related, arc.pin)]
    if len(partners) != 1:
        raise CharacteriseError(f"{cell.name}: {arc.kind} arc {arc.related} to {arc.pin} needs exactly one "
                                f"{wanted} arc beside it, not {len(partners)}")
    pin = cell.pin(arc.pin)
    if not pin.three_state:
        raise CharacteriseError(f"{cell.name}: {arc.kind} arc to {pin.name}, which has no three-state condition")
    if cell.stage is None:
        raise CharacteriseError(f"{cell.name}: {arc.kind} arc to {pin.name}, but the cell names no output stage")
    return cell.arcs.index(partners[0])


def three_state_windows(cell, transition, load):
    """Edge, window length, the time the data input changes, and the starts of the four windows."""
    edge, length, _, _ = windows(cell, transition, load)
    first = START_NS + 2 * RELEASE_NS
    change = first + 2 * length
    third = change + edge + GAP_NS
    return edge, length, change, (first, first + length, third, third + length)


def vector(points):
    return "[ " + " ".join(f"{time * 1e-9:g} {value:g}" for time, value in points) + " ]"


def three_state_commands(cell, corner, n, arc):
    """One run per grid point: enable with data high, disable, data low, enable, disable.

    An enabled pad starts at the other rail, where a pull has parked it until just before the
    edge. A disabled pad floats, so no pad voltage marks the moment it is let go. We time each
    disable arc to the gate of the transistor that drove the pad, when it comes within OFF of
    the rail that turns it off, and take that gate's 10 to 90 % time as the arc's transition,
    because OpenSTA warns about a disable arc without one.
    """
    m = disable_partner(cell, arc)
    related, pin = cell.pin(arc.related), cell.pin(arc.pin)
    data = data_input(cell, pin)
    high_in, high_data, high_out = swing(cell, related, corner), swing(cell, data, corner), swing(cell, pin, corner)
    gate_swing = supply_voltage(cell.stage.supply, corner)
    points = grid(cell, arc)
    commands = []
    for other in cell.inputs:
        if other not in (related, data):
            level = arc.level(other.name) * swing(cell, other, corner)
            commands += [f"alterparam {other.name}_low={level:g}", f"alterparam {other.name}_high={level:g}"]

    for i, j in points.points:
        transition, load = points.transitions[i], points.loads[j]
        edge, length, change, starts = three_state_windows(cell, transition, load)
        finish = starts[3] + length + START_NS
        enable = []
        for k, start in enumerate(starts):
            level = high_in if k % 2 == 0 else 0.0
            enable += [(start, high_in - level), (start + edge, level)]
        release = [(starts[0] - 2 * RELEASE_NS, PULL_SIEMENS), (starts[0] - RELEASE_NS, 0.0)]
        park = [(starts[1], 0.0), (starts[1] + RELEASE_NS, PULL_SIEMENS),
                (starts[2] - 2 * RELEASE_NS, PULL_SIEMENS), (starts[2] - RELEASE_NS, 0.0)]
        commands += [
            f"alterparam load_{pin.name}={load:g}p",
            "reset",
            f"alter @vin_{related.name}[pwl] = {vector([(0, 0.0)] + enable)}",
            f"alter @vin_{data.name}[pwl] = {vector([(0, high_data), (change, high_data), (change + edge, 0.0)])}",
            f"alter @vpull_low_{pin.name}[pwl] = {vector([(0, PULL_SIEMENS)] + release)}",
            f"alter @vpull_high_{pin.name}[pwl] = {vector([(0, 0.0)] + park)}",
            tran(cell, finish, edge),
        ]

        # name, table, start, edge of the enable input, net timed, its edge, level and swing
        output = f"v({pin.name})"
        pull_up, pull_down = f"v(xdut.{cell.stage.pull_up})", f"v(xdut.{cell.stage.pull_down})"
        windows_of_run = (
            (label(n, i, j), "rise", starts[0], "rise", output, "rise", 0.5, high_out),
            (label(m, i, j), "fall", starts[1], "fall", pull_up, "rise", 1 - OFF, gate_swing),
            (label(n, i, j), "fall", starts[2], "rise", output, "fall", 0.5, high_out),
            (label(m, i, j), "rise", starts[3], "fall", pull_down, "fall", OFF, gate_swing),
        )
        for name, table, start, input_edge, probe, probe_edge, level, full in windows_of_run:
            stop = start + length
            at = f"td={start:g}n"
            prefix = f"meas tran {name}_{table}"
            low, high = (0.1, 0.9) if probe_edge == "rise" else (0.9, 0.1)
            commands += [
                f"{prefix}_delay trig v({related.name}) val={high_in / 2:g} {at} {input_edge}=1 "
                f"targ {probe} val={level * full:g} {at} {probe_edge}=1",
                f"{prefix}_slew trig {probe} val={low * full:g} {at} {probe_edge}=1 "
                f"targ {probe} val={high * full:g} {at} {probe_edge}=1",
                f"{prefix}_end find {probe} at={stop:g}n",
                f"{prefix}_charge integ i(vin_{related.name}) from={start:g}n to={stop:g}n",
            ]
            for supply in cell.supplies:
                if supply.direction == "power":
                    commands.append(f"{prefix}_{supply.name} integ i(vsupply_{supply.name}) "
                                    f"from={start:g}n to={stop:g}n")
    return commands


def capacitance_windows(cell, pin):
    """Start, edge and the time the drive falls back, for the pin capacitance run."""
    edge = TRANSITIONS[pin.side][len(TRANSITIONS[pin.side]) // 2] / 0.8
    fall = START_NS + edge + HOLD_NS
    return START_NS, edge, fall, fall + edge + HOLD_NS


def capacitance_commands(cell, corner):
    """A three-state pin's capacitance with the driver off, as charge over swing through a 1 ohm drive."""
    commands = []
    for pin in cell.three_state:
        high = swing(cell, pin, corner)
        start, edge, fall, finish = capacitance_windows(cell, pin)
        for other in cell.inputs:
            commands += [f"alterparam {other.name}_{part}=0" for part in ("dc", "low", "high")]
        commands += [
            f"alterparam load_{pin.name}=0",
            "reset",
            f"alter rdrive_{pin.name} = {DRIVE_OHMS:g}",
            f"alter @vdrive_{pin.name}[pwl] = "
            f"{vector([(0, 0.0), (start, 0.0), (start + edge, high), (fall, high), (fall + edge, 0.0)])}",
            tran(cell, finish, edge),
            f"meas tran cap_{pin.name}_rise integ i(vdrive_{pin.name}) from={start:g}n to={fall:g}n",
            f"meas tran cap_{pin.name}_fall integ i(vdrive_{pin.name}) from={fall:g}n to={finish:g}n",
        ]
    return commands


def states(cell):
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip((pin.name for pin in cell.inputs), levels))
        if not any(all(state[pin] == level for pin, level in never) for never in cell.illegal):
            yield state


def state_name(state):
    return "_".join(f"{pin}{level}" for pin, level in state.items())


# ngspice's default gmin of 1 pS per junction outweighs real leakage at -40 C
LEAKAGE_GMIN = 1e-15


def leakage_commands(cell, corner):
    commands = []
    for state in states(cell):
        # op takes an input's value at time 0 of its pwl, so the whole pwl sits at the state's level
        for pin, level in state.items():
            volts = f"{level * swing(cell, cell.pin(pin), corner):g}"
            commands += [f"alterparam {pin}_{part}={volts}" for part in ("dc", "low", "high")]
        # reset takes the deck's options back, so gmin follows it
        commands += ["reset"] + hold_commands(cell, corner, state) + [f"option gmin={LEAKAGE_GMIN:g}", "op"]
        for supply in cell.supplies:
            if supply.direction == "power":
                commands += [f"let leak_{state_name(state)}_{supply.name} = i(vsupply_{supply.name})",
                             f"print leak_{state_name(state)}_{supply.name}"]
    return commands


def hold_commands(cell, corner, state):
    """Hold each three-state pin at its data level through the 1 ohm drive.

    The operating point of a floating pad fails on the kit's ESD diode model even with the
    driver on, and the pad's voltage moves the leakage by under 1 %.
    """
    commands = []
    for pin in cell.three_state:
        volts = state[data_input(cell, pin).name] * swing(cell, pin, corner)
        commands += [f"alter rdrive_{pin.name} = {DRIVE_OHMS:g}",
                     f"alter vdrive_{pin.name} dc = {volts:g}",
                     f"alter @vdrive_{pin.name}[pwl] = {vector([(0, volts), (1, volts)])}"]
    return commands


# figures

def describe(cell, measure):
    match = re.match(r"x(\d+)_(\d+)_(\d+)_(rise|fall)_(\w+)", measure)
    if not match:
        return measure
    n, i, j, output, what = int(match[1]), int(match[2]), int(match[3]), match[4], match[5]
    if n >= len(cell.arcs):
        return measure
    arc = cell.arcs[n]
    points = grid(cell, arc)
    if i >= len(points.transitions) or j >= len(points.loads):
        return measure
    if arc.kind == DISABLE:
        gate = released_gate(cell, output)
        change = f"{0 if output == 'rise' else 1} to Z"
        meaning = {
            "delay": f"{gate} never came within {OFF * 100:g} % of its off rail as {arc.pin} went {change}",
            "slew": f"{gate} never passed both 10 % and 90 % as {arc.pin} went {change}",
            "end": f"{gate} at the end of the {change} of {arc.pin}",
            "charge": f"charge into {arc.related} on the {change} of {arc.pin}",
        }.get(what, f"{what} current on the {change} of {arc.pin}")
    else:
        meaning = {
            "delay": f"{arc.pin} never crossed 50 % on its {output}",
            "slew": f"{arc.pin} never passed both 10 % and 90 % on its {output}",
            "end": f"{arc.pin} at the end of its {output}",
            "charge": f"charge into {arc.related} on the {output} of {arc.pin}",
        }.get(what, f"{what} current on the {output} of {arc.pin}")
    kind = "" if arc.kind == COMBINATIONAL else f" {arc.kind.split('_')[-1]}"
    return (f"{measure} ({arc.related} to {arc.pin}{kind}, {meaning}, transition {points.transitions[i]:g} ns, "
            f"load {load_text(points.loads[j])})")


def load_text(load):
    """A load in pF as printed: fF below 1 pF, as for the leaves, pF from there on."""
    return f"{load * 1000:g} fF" if load < 1 else f"{load:g} pF"


def released_gate(cell, table):
    """The gate that lets a pin go: the pull-up's on a 1 to Z (the fall table), the pull-down's on a 0 to Z."""
    return cell.stage.pull_up if table == "fall" else cell.stage.pull_down


def failed_measures(log):
    return re.findall(r"^\s*meas\s+tran\s+(\w+)\b.*failed!", log, re.M | re.I)


def run(cell, corner, netlist, folder):
    text = deck(cell, corner, netlist)
    name = f"{cell.name}_{corner.name}"
    try:
        log = spice.run(text, folder, name)
    except spice.SpiceError as error:
        failed = [describe(cell, measure) for measure in failed_measures(read_log(folder, name))]
        detail = f"; failed: {', '.join(failed)}" if failed else ""
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}{detail}") from None
    return log


def read_log(folder, name):
    path = Path(folder, f"{name}.out")
    return path.read_text(errors="replace") if path.is_file() else ""


def measure(figures, cell, corner, name):
    if name not in figures:
        raise CharacteriseError(f"{cell.name} at {corner.name}: ngspice gave no {describe(cell, name)}")
    value = figures[name]
    if not math.isfinite(value):
        raise CharacteriseError(f"{cell.name} at {corner.name}: {describe(cell, name)} is {value}")
    return value


def results(cell, corner, log, area):
    figures = spice.figures(log)
    powers = [supply for supply in cell.supplies if supply.direction == "power"]

    leakage = {}
    for state in states(cell):
        leakage[tuple(state.items())] = {
            supply.name: -measure(figures, cell, corner, f"leak_{state_name(state)}_{supply.name}")
            * supply_voltage(supply.name, corner) * 1e9
            for supply in powers}

    result = CellResult(cell=cell, corner=corner, area=area, leakage=leakage, capacitance={})
    pairs = {}
    for n, arc in enumerate(cell.arcs):
        if arc.kind == COMBINATIONAL:
            result.arcs.append(arc_result(cell, corner, figures, n, arc, leakage, powers, result.capacitance))
            continue
        enable = n if arc.kind == ENABLE else disable_partner(cell, arc)
        if enable not in pairs:
            pairs[enable] = three_state_result(cell, corner, figures, enable, leakage, powers, result.capacitance)
        result.arcs.append(pairs[enable][0 if arc.kind == ENABLE else 1])
    for pin in cell.three_state:
        result.capacitance[pin.name] = pin_capacitance(cell, corner, figures, pin)
    return result


def arc_result(cell, corner, figures, n, arc, leakage, powers, capacitance):
    related, pin = cell.pin(arc.related), cell.pin(arc.pin)
    high_in, high_out = swing(cell, related, corner), swing(cell, pin, corner)
    points = grid(cell, arc)
    shape = [[0.0] * len(points.loads) for _ in points.transitions]
    tables = {key: [row[:] for row in shape] for key in
              ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}
    energy = {(output, supply.name): [row[:] for row in shape]
              for output in ("rise", "fall") for supply in powers}
    charge = {"rise": [], "fall": []}
    first_output = "rise" if arc.sense == "positive_unate" else "fall"
    # Outputs that switch on the same input edge draw from the supplies together; each arc
    # carries its share, so that the internal power of all of them adds up to one edge.
    sharing = sum(1 for other in cell.arcs
                  if other.kind == COMBINATIONAL and other.related == arc.related and other.when == arc.when)

    for i, j in points.points:
        name = label(n, i, j)
        transition, load = points.transitions[i], points.loads[j]
        length = windows(cell, transition, load)[1]
        for output in ("rise", "fall"):
            get = lambda what: measure(figures, cell, corner, f"{name}_{output}_{what}")
            delay, slew, end = get("delay"), get("slew"), get("end")
            target = high_out if output == "rise" else 0.0
            if abs(end - target) > SETTLED * high_out:
                raise CharacteriseError(
                    f"{cell.name} at {corner.name}: {describe(cell, f'{name}_{output}_end')} "
                    f"is {end:.4g} V, not settled to {target:g} V")
            if slew <= 0:
                raise CharacteriseError(
                    f"{cell.name} at {corner.name}: {describe(cell, f'{name}_{output}_slew')} is {slew:.4g}")
            tables[f"{output}_delay"][i][j] = delay * 1e9
            tables[f"{output}_slew"][i][j] = slew * 1e9

            # the input rises on the first edge, so a negative arc's output falls there
            input_rises = output == first_output
            state = tuple((p.name, int(input_rises) if p is related else arc.level(p.name)) for p in cell.inputs)
            for supply in powers:
                volts = supply_voltage(supply.name, corner)
                drawn = -get(supply.name) * volts
                drawn -= leakage[state][supply.name] * 1e-9 * length * 1e-9
                if output == "rise" and supply.name == pin.supply:
                    drawn -= load * 1e-12 * high_out ** 2
                energy[(output, supply.name)][i][j] = drawn * 1e12 / sharing
            if j == 0:
                charge["rise" if input_rises else "fall"].append(abs(get("charge")))

    middle = len(points.transitions) // 2
    capacitance.setdefault(related.name, {
        "rise": charge["rise"][middle] / high_in * 1e12,
        "fall": charge["fall"][middle] / high_in * 1e12,
    })
    return ArcResult(
        arc=arc, grid=points,
        cell_rise=tables["rise_delay"], cell_fall=tables["fall_delay"],
        rise_transition=tables["rise_slew"], fall_transition=tables["fall_slew"],
        rise_energy={supply.name: energy[("rise", supply.name)] for supply in powers},
        fall_energy={supply.name: energy[("fall", supply.name)] for supply in powers},
    )


def three_state_result(cell, corner, figures, n, leakage, powers, capacitance):
    """The enable arc n and its disable arc, from the runs that they share.

    Disabling draws little and makes no output edge that a power tool could charge it to,
    so each disable window's energy goes to the enable arc of the same data level.
    """
    arc = cell.arcs[n]
    m = disable_partner(cell, arc)
    related, pin = cell.pin(arc.related), cell.pin(arc.pin)
    data = data_input(cell, pin)
    high_in, high_out = swing(cell, related, corner), swing(cell, pin, corner)
    gate_swing = supply_voltage(cell.stage.supply, corner)
    points = grid(cell, arc)
    shape = [[0.0] * len(points.loads) for _ in points.transitions]
    tables = {key: [row[:] for row in shape] for key in
              ("rise_delay", "fall_delay", "rise_slew", "fall_slew", "rise_off", "fall_off",
               "rise_release", "fall_release")}
    energy = {(output, supply.name): [row[:] for row in shape]
              for output in ("rise", "fall") for supply in powers}
    charge = {"rise": [], "fall": []}

    for i, j in points.points:
        transition, load = points.transitions[i], points.loads[j]
        length = three_state_windows(cell, transition, load)[1]
        for output in ("rise", "fall"):
            enable = lambda what: measure(figures, cell, corner, f"{label(n, i, j)}_{output}_{what}")
            target = high_out if output == "rise" else 0.0
            delay, slew, end = enable("delay"), enable("slew"), enable("end")
            if abs(end - target) > SETTLED * high_out:
                raise CharacteriseError(
                    f"{cell.name} at {corner.name}: {describe(cell, f'{label(n, i, j)}_{output}_end')} "
                    f"is {end:.4g} V, not settled to {target:g} V")
            if slew <= 0:
                raise CharacteriseError(f"{cell.name} at {corner.name}: "
                                        f"{describe(cell, f'{label(n, i, j)}_{output}_slew')} is {slew:.4g}")
            tables[f"{output}_delay"][i][j] = delay * 1e9
            tables[f"{output}_slew"][i][j] = slew * 1e9

            # a pad that rose is let go by its pull-up, whose gate ends high
            table = "fall" if output == "rise" else "rise"
            disable = lambda what: measure(figures, cell, corner, f"{label(m, i, j)}_{table}_{what}")
            off, release, gate_end = disable("delay"), disable("slew"), disable("end")
            rail = gate_swing if table == "fall" else 0.0
            if abs(gate_end - rail) > SETTLED * gate_swing:
                raise CharacteriseError(
                    f"{cell.name} at {corner.name}: {describe(cell, f'{label(m, i, j)}_{table}_end')} "
                    f"is {gate_end:.4g} V, not settled to {rail:g} V")
            if release <= 0:
                raise CharacteriseError(f"{cell.name} at {corner.name}: "
                                        f"{describe(cell, f'{label(m, i, j)}_{table}_slew')} is {release:.4g}")
            tables[f"{table}_off"][i][j] = off * 1e9
            tables[f"{table}_release"][i][j] = release * 1e9

            level = int(output == "rise")
            for supply in powers:
                volts = supply_voltage(supply.name, corner)
                drawn = 0.0
                for get, enabled in ((enable, 1), (disable, 0)):
                    state = tuple((p.name, level if p is data else enabled if p is related else arc.level(p.name))
                                  for p in cell.inputs)
                    drawn += -get(supply.name) * volts - leakage[state][supply.name] * 1e-9 * length * 1e-9
                if output == "rise" and supply.name == pin.supply:
                    drawn -= load * 1e-12 * high_out ** 2
                energy[(output, supply.name)][i][j] = drawn * 1e12
            if j == 0 and output == "rise":
                charge["rise"].append(abs(enable("charge")))
                charge["fall"].append(abs(disable("charge")))

    middle = len(points.transitions) // 2
    capacitance.setdefault(related.name, {
        "rise": charge["rise"][middle] / high_in * 1e12,
        "fall": charge["fall"][middle] / high_in * 1e12,
    })
    enabled = ArcResult(
        arc=arc, grid=points,
        cell_rise=tables["rise_delay"], cell_fall=tables["fall_delay"],
        rise_transition=tables["rise_slew"], fall_transition=tables["fall_slew"],
        rise_energy={supply.name: energy[("rise", supply.name)] for supply in powers},
        fall_energy={supply.name: energy[("fall", supply.name)] for supply in powers},
    )
    disabled = ArcResult(
        arc=cell.arcs[m], grid=points,
        cell_rise=tables["rise_off"], cell_fall=tables["fall_off"],
        rise_transition=tables["rise_release"], fall_transition=tables["fall_release"],
        rise_energy={}, fall_energy={},
    )
    return enabled, disabled


def pin_capacitance(cell, corner, figures, pin):
    high = swing(cell, pin, corner)
    found = {}
    for edge in ("rise", "fall"):
        charge = abs(measure(figures, cell, corner, f"cap_{pin.name}_{edge}"))
        found[edge] = charge / high * 1e12
        if not found[edge] > 0:
            raise CharacteriseError(f"{cell.name} at {corner.name}: {pin.name} took no charge on its {edge}")
    return found


# jobs

def characterise(cell, corner, netlist, area, folder):
    return results(cell, corner, run(cell, corner, netlist, folder), area)


def jobs_default():
    text = os.environ.get("BRIDGEPADS_JOBS", "2")
    try:
        jobs = int(text)
    except ValueError:
        raise CharacteriseError(f"BRIDGEPADS_JOBS={text} is not a count") from None
    return jobs


def run_all(tasks, jobs, work):
    if jobs < 1:
        raise CharacteriseError(f"--jobs {jobs}: at least one worker is needed")
    shares = [tasks[k::jobs] for k in range(jobs)]
    failed = threading.Event()

    def worker(k):
        folder = Path(work) / f"worker{k}"
        done = []
        for task in shares[k]:
            if failed.is_set():
                break
            try:
                done.append(characterise(*task, folder))
            except CharacteriseError:
                failed.set()
                raise
        return done

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(worker, k) for k in range(jobs) if shares[k]]
        done = []
        errors = []
        for future in futures:
            try:
                done += future.result()
            except CharacteriseError as error:
                errors.append(str(error))
    if errors:
        raise CharacteriseError("\n".join(errors))
    return done


def command_line(args):
    words = ["python -m bridgepads.characterise"] + list(args.cells)
    if args.netlist:
        words += ["--netlist", shown(args.netlist)]
    if args.area is not None:
        words += ["--area", f"{args.area:g}"]
    return " ".join(words)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.characterise")
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--corner", action="append", help="a Liberty corner (default: all five)")
    parser.add_argument("--netlist", help=f"netlist of the cell, may hold {{cell}} (default {NETLIST})")
    parser.add_argument("--area", type=float, help="area in um2 in place of the layout's prBoundary")
    parser.add_argument("--jobs", type=int, help="workers (default: BRIDGEPADS_JOBS, else 2)")
    parser.add_argument("--limits", default=str(corners.LIMITS), help=argparse.SUPPRESS)
    parser.add_argument("--out", default=str(ROOT / OUT), help=argparse.SUPPRESS)
    parser.add_argument("--work", default=str(ROOT / WORK), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        written = characterise_library(args)
    except (CharacteriseError, corners.CornerError, spice.SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        print("characterise: no Liberty file was written", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {shown(path)}")
    return 0


def characterise_library(args):
    args.cells = args.cells or list(CELLS)
    cells = [find_cell(name) for name in args.cells]
    check_kit(args.limits)
    available = [corner for corner in corners.load(args.limits) if corner.liberty]
    chosen = corners.choose(available, args.corner, "Liberty corner")
    if args.netlist and len(cells) > 1 and "{cell}" not in args.netlist:
        raise CharacteriseError("--netlist for several cells must hold {cell}")

    tasks = []
    for cell in cells:
        netlist = read_subckt(cell, ROOT / (args.netlist or NETLIST).format(cell=cell.name))
        area = args.area if args.area is not None else layout_area(cell, ROOT / LAYOUT.format(cell=cell.name))
        if not area > 0:
            raise CharacteriseError(f"{cell.name}: area {area:g} um2")
        tasks += [(cell, corner, netlist, area) for corner in chosen]

    jobs = args.jobs if args.jobs is not None else jobs_default()
    done = run_all(tasks, jobs, args.work)

    texts = {}
    for corner in chosen:
        cell_results = [result for cell in cells for result in done
                        if result.cell is cell and result.corner is corner]
        texts[corner.name] = liberty.library(corner, cell_results, command_line(args))
    written = []
    for name, text in texts.items():
        path = Path(args.out) / f"bridgepads_{name}.lib"
        write_beside(path, text)
        written.append(path)
    return written


if __name__ == "__main__":
    sys.exit(main())
