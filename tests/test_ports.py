from dataclasses import replace
from pathlib import Path

import pytest

from bridgepads import CELLS, ROOT, ports
from bridgepads.ports import Port

CASES = Path(__file__).resolve().parent / "cases" / "ports"
SCHMITT = ports.table("bp_schmitt")


# the committed configuration

def test_config_matches_every_table():
    assert ports.config_problems(ROOT / "signoff" / "bridgepads.toml", CELLS) == []


def test_same_order_passes():
    assert ports.config_problems(CASES / "same.toml") == []


@pytest.mark.parametrize("case, words", [
    ("missing", "leaves out vdd"),
    ("extra", "has en, which the port table has not"),
    ("reordered", "lists a y vdd vddio vss, the port table a y vddio vdd vss"),
])
def test_port_list_differs(case, words):
    problems = ports.config_problems(CASES / f"{case}.toml")
    assert len(problems) == 1 and words in problems[0]


def test_cell_without_entry():
    problems = ports.config_problems(CASES / "same.toml", ("bp_schmitt", "bp_level_up"))
    assert problems == ["bp_level_up: same.toml has no [[cell]] entry"]


@pytest.mark.parametrize("case, words", [
    ("garbled", "can't read"),
    ("unknown", "unknown cell bp_nosuch"),
    ("no_ports", "without a name or a ports string"),
    ("absent", "can't read"),
])
def test_unreadable_config_fails(case, words):
    with pytest.raises(ports.PortError, match=words):
        ports.config_problems(CASES / f"{case}.toml")


def test_config_without_cells_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('include = "x.toml"\n')
    with pytest.raises(ports.PortError, match="no \\[\\[cell\\]\\] entry"):
        ports.config_problems(path)


# the table itself

def test_schmitt_table():
    assert [port.name for port in SCHMITT] == ["a", "y", "vddio", "vdd", "vss"]
    assert ports.ground(SCHMITT) == "vss"
    assert ports.lef_table(SCHMITT)["a"] == ("INPUT", "SIGNAL")
    assert ports.lef_table(SCHMITT)["vss"] == ("INOUT", "GROUND")


def changed(name, **changes):
    return tuple(replace(port, **changes) if port.name == name else port for port in SCHMITT)


@pytest.mark.parametrize("table, words", [
    (changed("a", direction="in"), "direction 'in'"),
    (changed("a", supply="vss"), "not on a power port"),
    (changed("y", supply=""), "on no supply"),
    (changed("a", side="left"), "side 'left'"),
    (changed("vdd", side="core"), "takes no supply"),
    (changed("a", function="y"), "input a has a function"),
    (changed("vddio", direction="ground"), "2 ground ports"),
    (SCHMITT + (Port("a", "input", "vdd", "core"),), "port a stands twice"),
    ((), "no tuple of Port"),
    (list(SCHMITT), "no tuple of Port"),
])
def test_bad_table_fails(table, words):
    with pytest.raises(ports.PortError, match=words):
        ports.check(table, "bp_case")


@pytest.mark.parametrize("cell, words", [
    ("bp_nosuch", "unknown cell bp_nosuch"),
    ("../bp_schmitt", "unknown cell"),
])
def test_unknown_cell_fails(cell, words):
    with pytest.raises(ports.PortError, match=words):
        ports.table(cell)
