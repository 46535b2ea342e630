import importlib.util
import sys
import types
from pathlib import Path

import pytest

from bridgepads import lef, template
from bridgepads.ports import Port

HERE = Path(__file__).resolve().parent
COMMAND = "python -m bridgepads.lef bp_case"


def _load_cases():
    spec = importlib.util.spec_from_file_location("lef_cases", HERE / "cases" / "lef" / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASES = _load_cases()
PORT_TABLE = (
    Port("a", "input", "vddio", "pad"),
    Port("y", "output", "vdd", "core", function="a"),
    Port("vddio", "power"),
    Port("vdd", "power"),
    Port("vss", "ground"),
)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_cases")
    return {name: CASES.make(name, folder) for name in CASES.CASES}


@pytest.fixture
def fake_cell(monkeypatch):
    module = types.ModuleType("bridgepads.cells.bp_case")
    module.PORTS = PORT_TABLE
    module.KIND = "leaf"
    monkeypatch.setitem(sys.modules, "bridgepads.cells.bp_case", module)
    return module


def leaf(path, ports=CASES.PORTS, kind="leaf"):
    return lef.abstract(CASES.CELL, path, ports, kind, COMMAND)


def block(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


# normal case

def test_normal_leaf(gds):
    text = leaf(gds["normal"])
    lines = text.splitlines()
    assert lines[0] == f"# Made by: {COMMAND}"
    assert "VERSION 5.8 ;" in lines and "  DATABASE MICRONS 1000 ;" in lines
    assert "  CLASS BLOCK ;" in lines and "  SIZE 6.000 BY 4.000 ;" in lines
    assert not any("SITE" in line or "SYMMETRY" in line for line in lines)
    assert block(text, "  PIN a", "  END a") == [
        "  PIN a", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT",
        "      LAYER Metal1 ;", "        RECT 1.000 1.000 1.300 2.000 ;", "    END", "  END a",
    ]
    assert "    USE GROUND ;" in block(text, "  PIN vss", "  END vss")
    assert [line.split()[1] for line in lines if line.startswith("  PIN ")] == list(CASES.PORTS)


def test_obstructions_leave_pins_out_and_take_subcells_in(gds):
    obs = block(leaf(gds["normal"]), "  OBS", "  END")
    assert obs == [
        "  OBS",
        "    LAYER Metal1 ;",
        "      RECT 4.000 0.800 4.400 1.200 ;",
        "      RECT 2.000 1.000 2.500 3.000 ;",
        "    LAYER Metal2 ;",
        "      RECT 3.000 0.800 3.300 1.000 ;",
        "    LAYER Metal3 ;",
        "      POLYGON 1.000 1.000 1.000 3.000 1.500 3.000 1.500 1.500 2.000 1.500 2.000 1.000 ;",
        "    LAYER Metal4 ;",
        "      RECT 1.000 1.000 5.000 1.500 ;",
        "      RECT 1.000 1.500 2.000 2.500 ;",
        "      RECT 4.000 1.500 5.000 2.500 ;",
        "      RECT 1.000 2.500 5.000 3.000 ;",
        "  END",
    ]


def test_output_is_deterministic(gds):
    assert leaf(gds["normal"]) == leaf(gds["normal"])


def test_pin_on_two_layers(gds):
    pin = block(leaf(gds["two_layers"]), "  PIN y", "  END y")
    assert pin[4:8] == [
        "      LAYER Metal2 ;", "        RECT 3.000 1.000 3.300 3.000 ;",
        "      LAYER Metal3 ;", "        RECT 3.000 2.000 3.300 3.000 ;",
    ]


def test_empty_frame_as_a_pad(tmp_path):
    from bridgepads import frame
    path = tmp_path / "bp_frame.gds"
    frame.empty().write(str(path))
    ports = {"pad": ("INOUT", "SIGNAL"), "c2p": ("INPUT", "SIGNAL"), "c2p_en": ("INPUT", "SIGNAL"),
             "p2c": ("OUTPUT", "SIGNAL"), "vddio": ("INOUT", "POWER"), "vdd": ("INOUT", "POWER"),
             "vss": ("INOUT", "GROUND")}
    text = lef.abstract(frame.NAME, path, ports, "pad", "python -m bridgepads.lef bp_frame")
    lines = text.splitlines()
    assert "  CLASS PAD ;" in lines
    assert f"  SITE {template.FRAME.site} ;" in lines
    assert f"  SYMMETRY {' '.join(template.FRAME.symmetry)} ;" in lines
    for pin in template.FRAME.pins:
        rect = f"        RECT {pin.left:.3f} {pin.bottom:.3f} {pin.right:.3f} {pin.top:.3f} ;"
        assert rect in block(text, f"  PIN {pin.name}", f"  END {pin.name}")
    vss = block(text, "  PIN vss", "  END vss")
    for band in template.FRAME.bands:
        if band.net == "vss":
            assert f"        RECT 0.000 {band.bottom:.3f} {band.right:.3f} {band.top:.3f} ;" in vss
    assert "  OBS" not in lines


# failures

@pytest.mark.parametrize("case, words", [
    ("missing_pin", "port a has no pin shape"),
    ("stray_label", "the label b on Metal1 at (1.100, 1.500) names no port"),
    ("lonely_label", "the label a on Metal1 at (2.200, 2.000) has no pin shape under it"),
    ("two_labels", "pin shape at (1.000, 1.000) carries a and y"),
    ("unlabelled_pin", "pin shape at (0.500, 2.000) carries no label"),
    ("bare_pin", "has no Metal2 under it"),
    ("no_boundary", "has no prBoundary (189/0) box"),
    ("garbled", "cannot read"),
    ("no_top", "needs exactly one top cell, it has 0"),
    ("two_tops", "needs exactly one top cell, it has 2 (bp_case, bp_case_other)"),
])
def test_broken_gds_fails(gds, case, words):
    with pytest.raises(lef.LefError, match=words.replace("(", r"\(").replace(")", r"\)")):
        leaf(gds[case])


def test_label_of_an_inner_net_off_the_pins_is_left_out(gds):
    assert leaf(gds["net_label"]) == leaf(gds["normal"])


def test_leaf_drawn_as_a_pad_fails(gds):
    with pytest.raises(lef.LefError, match="a pad is 80 by 180 um"):
        leaf(gds["normal"], kind="pad")


@pytest.mark.parametrize("ports, kind", [
    ({**CASES.PORTS, "a": ("IN", "SIGNAL")}, "leaf"),
    ({**CASES.PORTS, "a": "INPUT"}, "leaf"),
    ({}, "leaf"),
    ([("a", ("INPUT", "SIGNAL"))], "leaf"),
    (CASES.PORTS, "ring"),
])
def test_garbled_port_table_fails(gds, ports, kind):
    with pytest.raises(lef.LefError):
        leaf(gds["normal"], ports=ports, kind=kind)


def test_port_with_no_label_fails(gds):
    with pytest.raises(lef.LefError, match="port b has no pin shape"):
        leaf(gds["normal"], ports={**CASES.PORTS, "b": ("INPUT", "SIGNAL")})


# command line

def test_command_writes_the_lef(gds, fake_cell, tmp_path):
    out = tmp_path / "lef" / "bp_case.lef"
    assert lef.main([CASES.CELL, "--gds", str(gds["normal"]), "--out", str(out)]) == 0
    assert out.read_text() == leaf(gds["normal"]).replace(COMMAND, f"{COMMAND} --gds {gds['normal']}")
    assert [path.name for path in out.parent.iterdir()] == ["bp_case.lef"]


def test_unknown_cell_fails(tmp_path, capsys):
    out = tmp_path / "bp_nosuch.lef"
    assert lef.main(["bp_nosuch", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "unknown cell bp_nosuch" in error
    assert not out.exists()


def test_missing_gds_fails(fake_cell, tmp_path, capsys):
    assert lef.main([CASES.CELL, "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "x.lef")]) == 1
    assert "no GDS at" in capsys.readouterr().err


def test_module_without_table_fails(fake_cell, gds, tmp_path, capsys):
    del fake_cell.KIND
    assert lef.main([CASES.CELL, "--gds", str(gds["normal"]), "--out", str(tmp_path / "x.lef")]) == 1
    assert "defines no KIND" in capsys.readouterr().err


def test_failure_leaves_the_old_file(gds, fake_cell, tmp_path, capsys):
    out = tmp_path / "bp_case.lef"
    out.write_text("old\n")
    assert lef.main([CASES.CELL, "--gds", str(gds["missing_pin"]), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("lef: port a")
    assert out.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["bp_case.lef"]
