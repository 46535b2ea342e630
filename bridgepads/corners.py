"""Corners of the locked specification."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

LIMITS = ROOT / "signoff" / "bridgepads.limits.toml"
LIBERTY_PREFIXES = ("typ_", "slow_", "fast_")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddio: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def liberty(self):
        return self.name.startswith(LIBERTY_PREFIXES)


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(
                name=entry["name"], process=entry["process"],
                vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                vddio=float(entry["params"]["vddio"]),
                res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
            ))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')}: bad or missing {error}") from None
    if not corners:
        raise CornerError(f"{path}: no corners")
    return corners


def find(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise CornerError(f"unknown corner {name}")


def liberty_corners(path=LIMITS):
    return [corner for corner in load(path) if corner.liberty]


def choose(available, names, kind="corner"):
    """The named corners among those available, or all of them where no name is given."""
    if not names:
        return list(available)
    by_name = {corner.name: corner for corner in available}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise CornerError(f"unknown {kind} {', '.join(unknown)}")
    return [by_name[name] for name in names]
