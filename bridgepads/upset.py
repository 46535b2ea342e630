"""Critical charge of every internal node of a leaf cell, bisected with injected double-exponential currents."""
import argparse
import csv
import itertools
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, corners, ports as port_tables, spice
from .files import replacing

RISE_S = 50e-12
FALL_S = 200e-12
START_S = 100e-12
STOP_S = 3.1e-9
MAX_STEP_S = 25e-12
Q_LEAST = 0.1e-15
Q_GREATEST = 10e-12
STEPS = 12
STEPS_LIMIT = 20
# a node within this share of its supply from a rail counts as resting on that rail
REST_MARGIN = 0.1
# Past this many volts beyond vss or the highest supply the kit's junction models no longer clamp
# and ngspice stops converging, so a trial ends there and the search reads it as no upset in range.
SWING_LIMIT = 10.0
ABOVE = "above 10 pC"
COLUMNS = ["node", "state", "polarity", "rest_v", "qcrit_fc", "steps", "resolution"]

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")
# terminal roles by element letter, X and M apart
TWO_NODES = {"r": ("channel", "channel"), "l": ("channel", "channel"), "d": ("channel", "channel"),
             "v": ("channel", "channel"), "i": ("channel", "channel"), "c": ("cap", "cap")}
FOUR_NODES = {"e": ("channel", "channel", "gate", "gate"), "g": ("channel", "channel", "gate", "gate")}
MOS_ROLES = ("channel", "gate", "channel", "bulk")


class UpsetError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    roles: tuple
    rest: tuple


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    elements: tuple


@dataclass(frozen=True)
class Node:
    name: str
    alias: str
    supply: float
    # kinds of MOS source/drain diffusion on the node: "n" (n+ in the substrate), "p" (p+ in a well)
    diffusions: frozenset = frozenset()

    @property
    def collects(self):
        """Polarities a strike can give the node: n+ collects electrons, p+ holes."""
        if not self.diffusions:
            return ("positive", "negative")
        return tuple(polarity for polarity, kind in (("positive", "p"), ("negative", "n")) if kind in self.diffusions)


@dataclass
class Search:
    node: str
    state: str
    polarity: str
    rest_v: float
    qcrit: float = None
    resolution: float = None
    steps: int = 0
    # greatest charge that left the node in the window without an upset, where the window ended the search
    window: float = None

    @property
    def upset(self):
        return self.qcrit is not None

    @property
    def charge_text(self):
        if self.upset:
            return f"{self.qcrit * 1e15:.4g}"
        if self.window is not None:
            return f"above {self.window * 1e15:.4g} fC, node past {SWING_LIMIT:g} V beyond a rail"
        return ABOVE


# netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise UpsetError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def element(tokens, where):
    name = tokens[0]
    letter = name[0].lower()
    plain = list(itertools.takewhile(lambda token: "=" not in token, tokens))
    if letter == "x":
        if len(plain) < 3:
            raise UpsetError(f"{where}: {name} has no nodes")
        nodes, model = plain[1:-1], plain[-1]
        roles = MOS_ROLES if MOS_MODEL.fullmatch(model.lower()) and len(nodes) == 4 else ("channel",) * len(nodes)
    elif letter == "m":
        nodes, roles = plain[1:5], MOS_ROLES
    elif letter in TWO_NODES:
        nodes, roles = plain[1:3], TWO_NODES[letter]
    elif letter in FOUR_NODES:
        nodes, roles = plain[1:5], FOUR_NODES[letter]
    else:
        raise UpsetError(f"{where}: element {name} is of a kind that the study does not place")
    if len(nodes) != len(roles):
        raise UpsetError(f"{where}: {name} has {len(nodes)} nodes, {len(roles)} expected")
    return Element(name, tuple(node.lower() for node in nodes), roles, tuple(tokens[1 + len(nodes):]))


def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise UpsetError(f"no netlist {path}")
    body, names = None, None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if body is None:
            if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
                names = tuple(itertools.takewhile(lambda token: "=" not in token and token.lower() != "params:",
                                                  (token.lower() for token in tokens[2:])))
                body = []
            continue
        if head == ".ends":
            return Subckt(cell, names, tuple(body))
        if head.startswith("."):
            raise UpsetError(f"{path}: .subckt {cell} holds a {tokens[0]} line, which the study does not place")
        body.append(element(tokens, f"{path}: .subckt {cell}"))
    if body is None:
        raise UpsetError(f"{path} has no .subckt {cell}")
    raise UpsetError(f"{path}: .subckt {cell} has no .ends")


def internal_nets(subckt):
    """Nets that the study disturbs, and the skipped ones with the reason."""
    roles = {}
    for part in subckt.elements:
        for node, role in zip(part.nodes, part.roles):
            roles.setdefault(node, set()).add(role)
    studied, skipped = [], {}
    for net in sorted(roles):
        if net in subckt.ports or net == "0":
            continue
        if roles[net] & {"channel", "gate"}:
            studied.append(net)
        elif "bulk" in roles[net]:
            skipped[net] = "only device bulks"
        else:
            skipped[net] = "only capacitors"
    return studied, skipped


def supply_of(net, subckt, powers):
    """The highest supply that the net reaches through device channels, else the cell's highest."""
    neighbours = {}
    for part in subckt.elements:
        channel = [node for node, role in zip(part.nodes, part.roles) if role == "channel"]
        for node in channel:
            neighbours.setdefault(node, set()).update(channel)
    seen, queue, reached = {net}, [net], []
    while queue:
        for node in neighbours.get(queue.pop(), ()):
            if node in seen:
                continue
            seen.add(node)
            if node in powers:
                reached.append(powers[node])
            elif node not in subckt.ports and node != "0":
                queue.append(node)
    return max(reached or powers.values())


# states and polarities

def states(inputs, illegal=()):
    """Every combination of input levels as {input: 0 or 1}, less the illegal ones."""
    names = [port.name for port in inputs]
    for entry in illegal:
        unknown = sorted(set(entry) - set(names))
        if unknown or not entry:
            raise UpsetError(f"illegal input state {entry} names {', '.join(unknown) or 'no input'}, "
                             f"not an input of the cell")
    chosen = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, levels))
        if not any(all(state[key] == value for key, value in entry.items()) for entry in illegal):
            chosen.append(state)
    return chosen


def state_name(state):
    return " ".join(f"{name}={level}" for name, level in state.items()) or "-"


def polarities(rest, supply, collects=("positive", "negative")):
    """Charge into a node can only disturb it from below its supply, charge out of it from above vss,
    and only in a polarity that its diffusions collect."""
    found = []
    if rest < supply * (1 - REST_MARGIN) and "positive" in collects:
        found.append("positive")
    if rest > supply * REST_MARGIN and "negative" in collects:
        found.append("negative")
    return found


def diffusions_of(net, subckt):
    kinds = set()
    for part in subckt.elements:
        model = part.rest[0].lower() if part.rest else ""
        if MOS_MODEL.fullmatch(model) and net in (part.nodes[0], part.nodes[2]):
            kinds.add("n" if "nmos" in model else "p")
    return frozenset(kinds)


# decks

def trial(node, sign, outputs, top):
    """One transient at charge $q: up when an output crossed half its swing, out when the node left the window."""
    lines = [
        f"let amp = {sign} * $q / {FALL_S - RISE_S:g}",
        f"alter @iupset_{node.alias}[exp] = [ 0 $&amp {START_S:g} {RISE_S:g} {START_S:g} {FALL_S:g} ]",
        f"stop when v({node.alias}) < {-SWING_LIMIT:g}",
        f"stop when v({node.alias}) > {top + SWING_LIMIT:.6g}",
        f"tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
        "delete all",
        "set up = 0",
    ]
    for name, threshold in outputs:
        lines += [f"if vecmax(v({name})) > {threshold:.6g}", f"if vecmin(v({name})) < {threshold:.6g}",
                  "set up = 1", "end", "end"]
    lines += [
        "set out = 0", "let last = time[length(time) - 1]",
        f"if last < {STOP_S * (1 - 1e-6):.9g}", "set out = 1", "end",
        "set bad = 0", "if $up", "set bad = 1", "end", "if $out", "set bad = 1", "end",
        "let count = $steps + 1", 'set steps = "$&count"',
        f'echo "upset_trial {node.alias} {sign} $q $up $out"',
        "destroy all",
    ]
    return lines


def search_lines(node, polarity, outputs, top, steps):
    sign = 1 if polarity == "positive" else -1
    attempt = trial(node, sign, outputs, top)
    return [
        f"* {node.name}, {polarity} charge",
        f"if $go_{node.alias}_{polarity}",
        f"set lo = {Q_LEAST:g}", f"set hi = {Q_GREATEST:g}",
        "set passed = 0", "set failed = 0", "set hi_up = 0", "set steps = 0",

        # the top of the range first, so that a node that never upsets costs one run
        f"set q = {Q_GREATEST:g}", *attempt,
        "if $bad", "set failed = 1", 'set hi_up = "$up"',
        f"repeat {steps - 2}",
        "let middle = sqrt($lo * $hi)", 'set q = "$&middle"', *attempt,
        "if $bad", 'set hi = "$q"', 'set hi_up = "$up"', "else", 'set lo = "$q"', "set passed = 1", "end",
        "end",

        # every bisection went bad, so the foot of the range is tried
        "if $passed = 0",
        f"set q = {Q_LEAST:g}", *attempt,
        "if $bad = 0", "set passed = 1", "end",
        "end",
        "end",
        f'echo "upset_search {node.alias} {polarity} $lo $hi $passed $failed $hi_up $steps"',
        f"alter @iupset_{node.alias}[exp] = [ 0 0 {START_S:g} {RISE_S:g} {START_S:g} {FALL_S:g} ]",
        "end",
    ]


def deck(subckt, table, nodes, state, supplies, header, netlist, steps):
    aliases = {node.name: node.alias for node in nodes}
    lines = [f"* upset study of {subckt.name}, {state_name(state)}", header.rstrip(), f".include {netlist}"]

    # The cell is placed flat, because a current source can't reach a net inside an instance, and the studied
    # nets get plain names, because extracted names can hold characters that the control language misreads.
    for part in subckt.elements:
        if part.name.lower().startswith(("vupset_", "iupset_")):
            raise UpsetError(f"{subckt.name}: element {part.name} takes a name that the study reserves")
        nodes_text = " ".join(aliases.get(node, node) for node in part.nodes)
        lines.append(" ".join([part.name, nodes_text, *part.rest]))

    # supplies, inputs and one idle current source per node
    for port in table:
        if port.direction == "ground":
            lines.append(f"Vupset_{port.name} {port.name} 0 0")
        elif port.direction == "power":
            lines.append(f"Vupset_{port.name} {port.name} 0 {supplies[port.name]:.6g}")
        elif port.direction == "input":
            level = supplies[port.supply] * state[port.name]
            lines.append(f"Vupset_{port.name} {port.name} 0 {level:.6g}")
    for node in nodes:
        lines.append(f"Iupset_{node.alias} 0 {node.alias} exp(0 0 {START_S:g} {RISE_S:g} {START_S:g} {FALL_S:g})")
    lines += [".option noinit", ".control", "op"]

    # rest voltages, and the polarities that they allow
    outputs = [(port.name, supplies[port.supply] / 2) for port in table if port.direction == "output"]
    for name in [node.alias for node in nodes] + [name for name, _ in outputs]:
        lines += [f"let rest = v({name})", f'echo "upset_rest {name} $&rest"']
    for node in nodes:
        lines += [f"let rest = v({node.alias})", f"set go_{node.alias}_positive = 0",
                  f"set go_{node.alias}_negative = 0"]
        if "positive" in node.collects:
            lines += [f"if rest < {node.supply * (1 - REST_MARGIN):.6g}", f"set go_{node.alias}_positive = 1", "end"]
        if "negative" in node.collects:
            lines += [f"if rest > {node.supply * REST_MARGIN:.6g}", f"set go_{node.alias}_negative = 1", "end"]
    lines.append("destroy all")

    top = max(supplies[port.name] for port in table if port.direction == "power")
    for node in nodes:
        for polarity in ("positive", "negative"):
            lines += search_lines(node, polarity, outputs, top, steps)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# results

def read_log(log, nodes, outputs, state):
    where = f"state {state_name(state)}"
    rests, found = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("upset_rest", "upset_search"):
            continue
        try:
            if fields[0] == "upset_rest" and len(fields) == 3:
                rests[fields[1]] = float(fields[2])
                continue
            if fields[0] == "upset_search" and len(fields) == 9:
                low, high, passed, failed, high_upset, steps = (float(value) for value in fields[3:])
                flags = (passed > 0.5, failed > 0.5, high_upset > 0.5)
                found[fields[1], fields[2]] = (low, high, *flags, round(steps))
                continue
        except ValueError:
            pass
        raise UpsetError(f"{where}: unreadable line {line.strip()!r}")
    for name in [node.alias for node in nodes] + list(outputs):
        if name not in rests or not math.isfinite(rests[name]):
            raise UpsetError(f"{where}: ngspice gave no rest voltage of {name}")
    for name, supply in outputs.items():
        if supply * REST_MARGIN < rests[name] < supply * (1 - REST_MARGIN):
            raise UpsetError(f"{where}: output {name} rests at {rests[name]:.3g} V, on no rail")

    searches = []
    for node in nodes:
        rest = rests[node.alias]
        expected = polarities(rest, node.supply, node.collects)
        ran = sorted(polarity for alias, polarity in found if alias == node.alias)
        if ran != sorted(expected):
            raise UpsetError(f"{where}: node {node.name} rests at {rest:.3g} V, so it needs "
                             f"{' and '.join(expected) or 'no'} charge, "
                             f"and ngspice ran {' and '.join(ran) or 'none'}")
        for polarity in expected:
            low, high, passed, failed, high_upset, steps = found[node.alias, polarity]
            search = Search(node.name, state_name(state), polarity, rest, steps=steps)
            if failed and not passed:
                raise UpsetError(f"{where}: node {node.name} upsets or leaves the window with {polarity} "
                                 f"charge at {Q_LEAST * 1e15:g} fC, the foot of the range")
            if failed and high_upset:
                search.qcrit, search.resolution = high, high / low
            elif failed:
                search.window, search.resolution = low, high / low
            searches.append(search)
    return searches


def least(searches):
    upset = [search for search in searches if search.upset]
    if not upset:
        raise UpsetError(f"no node upsets below {Q_GREATEST * 1e15:g} fC in any state, so there is no least")
    return min(upset, key=lambda search: search.qcrit)


def below_least(searches):
    """Searches that the window ended, without an upset, at less charge than the least."""
    worst = least(searches)
    return [search for search in searches if search.window is not None and search.window < worst.qcrit]


def write_table(path, searches):
    with replacing(path, newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for search in searches:
            resolution = "-" if search.resolution is None else f"{search.resolution:.4f}"
            writer.writerow([search.node, search.state, search.polarity, f"{search.rest_v:.4g}",
                             search.charge_text, search.steps, resolution])


# the study

def illegal_states(cell):
    """Input states that never occur, as the characteriser lists them."""
    if cell not in characterise.CELLS:
        return ()
    return tuple(dict(pairs) for pairs in characterise.CELLS[cell].illegal)


def study(cell, table, netlist, header, supplies, work, steps=STEPS, illegal=(), jobs=1):
    if jobs < 1:
        raise UpsetError(f"--jobs {jobs}: at least one worker is needed")
    if not 3 <= steps <= STEPS_LIMIT:
        raise UpsetError(f"{steps} steps: between 3 and {STEPS_LIMIT} are allowed")
    subckt = read_subckt(netlist, cell)
    names = [port.name for port in table]
    if sorted(subckt.ports) != sorted(names):
        raise UpsetError(f"{netlist}: .subckt {cell} has ports {' '.join(subckt.ports)}, "
                         f"the port table {' '.join(names)}")
    for port in table:
        if port.direction == "inout":
            raise UpsetError(f"{cell}: inout {port.name} is neither driven nor watched by the study")
        if port.direction == "power" and port.name not in supplies:
            raise UpsetError(f"{cell}: no voltage for supply {port.name}")
    powers = {port.name: supplies[port.name] for port in table if port.direction == "power"}

    studied, skipped = internal_nets(subckt)
    if not studied:
        raise UpsetError(f"{netlist}: .subckt {cell} has no internal node to study")
    nodes = [Node(net, f"upset_{number}", supply_of(net, subckt, powers), diffusions_of(net, subckt))
             for number, net in enumerate(studied, 1)]
    outputs = {port.name: powers[port.supply] for port in table if port.direction == "output"}
    if not outputs:
        raise UpsetError(f"{cell}: no output to watch")

    # one ngspice session for every search of one input state, a folder and a thread each
    inputs = [port for port in table if port.direction == "input"]

    def one(state):
        folder = Path(work) / ("_".join(f"{name}{level}" for name, level in state.items()) or "static")
        text = deck(subckt, table, nodes, state, supplies, header, Path(netlist).resolve(), steps)
        return read_log(spice.run(text, folder, "upset"), nodes, outputs, state)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, states(inputs, illegal)))
    return [search for part in found for search in part], skipped


def summary(cell, searches, skipped):
    upset = [search for search in searches if search.upset]
    lines = [f"upset: {cell}, {len({search.node for search in searches})} nodes, "
             f"{len({search.state for search in searches})} states, {len(searches)} searches, "
             f"{len(upset)} upset, {sum(search.window is None for search in searches) - len(upset)} {ABOVE}, "
             f"{sum(search.window is not None for search in searches)} ended by the window"]
    lines += [f"upset: {net} skipped, it connects {reason}" for net, reason in skipped.items()]
    if upset:
        worst = least(searches)
        lines.append(f"upset: least at {worst.node} ({worst.state}, {worst.polarity} charge, "
                     f"rest {worst.rest_v:.3g} V), resolution {worst.resolution:.4f}, "
                     f"coarsest {max(search.resolution for search in upset):.4f}")
        lines += [f"upset: note that {search.node} ({search.state}, {search.polarity} charge) left the window "
                  f"at {search.window * 1e15:.4g} fC, below the least, without an upset"
                  for search in below_least(searches)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bridgepads.upset")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="netlist holding the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="a corner of the lock, with --netlist")
    parser.add_argument("--work", help="run folder, with --netlist")
    parser.add_argument("--steps", type=int, default=STEPS, help=f"runs per search, at most {STEPS_LIMIT}")
    parser.add_argument("--jobs", type=int, default=1, help="input states run at once, one ngspice thread each")
    args = parser.parse_args(argv)
    try:
        table = port_tables.table(args.cell)
        if args.netlist:
            if not args.corner or not args.work:
                raise UpsetError("--netlist needs --corner and --work")
            corner = corners.find(args.corner)
            header = spice.header(corner)
            supplies = {"vdd": corner.vdd, "vddio": corner.vddio}
            netlist, work, out = Path(args.netlist), Path(args.work), Path(args.work)
        elif os.environ.get("SIGNOFF_NETLIST"):
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise UpsetError(f"signoff set SIGNOFF_NETLIST but not {' or '.join(missing)}")
            header = f".include {os.environ['SIGNOFF_HEADER']}"
            supplies = {}
            for port in table:
                value = os.environ.get(f"SIGNOFF_{port.name.upper()}")
                if port.direction == "power" and value:
                    supplies[port.name] = float(value)
            netlist, out = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
            work = out / "upset"
        else:
            raise UpsetError("no netlist: run under signoff, or give --netlist, --corner and --work")

        searches, skipped = study(args.cell, table, netlist, header, supplies, work, args.steps,
                                  illegal_states(args.cell), args.jobs)
        path = out / f"upset_{args.cell}.csv"
        write_table(path, searches)
        for line in summary(args.cell, searches, skipped):
            print(line)
        print(f"upset: table in {path}")
        print(f"qcrit_min_fc = {least(searches).qcrit * 1e15:.4g}")
    except (UpsetError, port_tables.PortError, corners.CornerError, spice.SpiceError, ValueError) as error:
        print(f"upset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
