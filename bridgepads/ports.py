"""Port tables of the bridgepads cells, read from beside each cell's generator."""
import importlib
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

DIRECTIONS = ("input", "output", "inout", "power", "ground")
SIDES = ("pad", "core")

# LEF direction and use of each kind of port
LEF = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}


class PortError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    supply: str = ""
    side: str = ""
    function: str = ""
    three_state: str = ""

    @property
    def is_supply(self):
        return self.direction in ("power", "ground")


def check(ports, cell="the cell"):
    if not isinstance(ports, tuple) or not ports or not all(isinstance(port, Port) for port in ports):
        raise PortError(f"{cell}: PORTS is no tuple of Port")
    names = [port.name for port in ports]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PortError(f"{cell}: port {', '.join(twice)} stands twice")
    powers = [port.name for port in ports if port.direction == "power"]
    grounds = [port.name for port in ports if port.direction == "ground"]
    if len(grounds) != 1:
        raise PortError(f"{cell}: {len(grounds)} ground ports, the library has one")

    for port in ports:
        if port.direction not in DIRECTIONS:
            raise PortError(f"{cell}: port {port.name} has direction {port.direction!r}, "
                            f"not one of {', '.join(DIRECTIONS)}")
        if port.is_supply:
            if port.supply or port.side or port.function or port.three_state:
                raise PortError(f"{cell}: supply port {port.name} takes no supply, side or function")
            continue
        if port.supply not in powers:
            raise PortError(f"{cell}: port {port.name} is on {port.supply or 'no supply'}, "
                            f"not on a power port of the cell")
        if port.side not in SIDES:
            raise PortError(f"{cell}: port {port.name} is on side {port.side!r}, not pad or core")
        if port.function and port.direction == "input":
            raise PortError(f"{cell}: input {port.name} has a function")
        if port.three_state and not port.function:
            raise PortError(f"{cell}: port {port.name} has a three-state condition but no function")
    return ports


def table(cell):
    """The port table of a cell, from its generator module."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", cell):
        raise PortError(f"unknown cell {cell}")
    name = f"bridgepads.cells.{cell}"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name in (name, "bridgepads.cells"):
            raise PortError(f"unknown cell {cell}: no module {name}") from None
        raise
    if not hasattr(module, "PORTS"):
        raise PortError(f"{name} defines no PORTS")
    return check(module.PORTS, cell)


def ground(ports):
    return next(port.name for port in ports if port.direction == "ground")


def lef_table(ports):
    return {port.name: LEF[port.direction] for port in ports}


# signoff's [[cell]] entries against the tables

def config_problems(config, cells=None):
    """Each [[cell]] entry whose port list differs from the cell's table, as one line each."""
    config = Path(config)
    try:
        entries = tomllib.loads(config.read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PortError(f"can't read {config}: {error}") from None
    if not entries:
        raise PortError(f"{config} has no [[cell]] entry")

    problems = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("ports"), str):
            raise PortError(f"{config}: a [[cell]] entry without a name or a ports string")
        listed = entry["ports"].split()
        wanted = [port.name for port in table(name)]
        missing = [port for port in wanted if port not in listed]
        extra = [port for port in listed if port not in wanted]
        if missing:
            problems.append(f"{name}: {config.name} leaves out {', '.join(missing)}")
        if extra:
            problems.append(f"{name}: {config.name} has {', '.join(extra)}, which the port table has not")
        if not missing and not extra and listed != wanted:
            problems.append(f"{name}: {config.name} lists {' '.join(listed)}, the port table {' '.join(wanted)}")

    named = {entry["name"] for entry in entries}
    for cell in cells or ():
        if cell not in named:
            problems.append(f"{cell}: {config.name} has no [[cell]] entry")
    return problems
