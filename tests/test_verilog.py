import re

import pytest

from bridgepads import characterise, liberty, verilog
from bridgepads.ports import Port

from conftest import SYNTHETIC
TYPICAL = "typ_1p20V_3p30V_25C"


@pytest.fixture
def libs(tmp_path):
    SYNTHETIC.write_libs(tmp_path / "lib")
    return tmp_path / "lib"


def generate(tmp_path, libs, name="bp_schmitt"):
    out = tmp_path / "out.v"
    code = verilog.main([name, "--lib-dir", str(libs), "--out", str(out)])
    return code, out


def test_module_has_ports_function_and_specify(tmp_path, libs):
    code, out = generate(tmp_path, libs)
    assert code == 0
    text = out.read_text()
    assert text.startswith("// python -m bridgepads.verilog bp_schmitt --lib-dir ")
    assert "module bp_schmitt (a, y, vddio, vdd, vss);" in text
    assert "  assign y = a;" in text
    for supply in ("vddio", "vdd", "vss"):
        assert f"  inout {supply};" in text


def test_specify_delays_are_the_stated_table_entries(tmp_path, libs):
    code, out = generate(tmp_path, libs)
    text = out.read_text()
    rise, fall = map(float, re.search(r"\(a => y\) = \(([\d.]+), ([\d.]+)\);", text).groups())

    path = liberty.path_for(libs, TYPICAL)
    timing = liberty.find_timing(liberty.read(path), path, "bp_schmitt", "a", "y")
    i, j = verilog.POINT
    for name, value in (("cell_rise", rise), ("cell_fall", fall)):
        transitions, loads, values = liberty.table(path, timing, name)
        assert value == pytest.approx(values[i][j], abs=0.5 * 10 ** -verilog.DECIMALS)
        assert f"input transition {transitions[i]:g} ns, load {loads[j] * 1000:g} fF" in text
    assert f"from {path.name}" in text


def test_unknown_cell_fails(tmp_path, libs, capsys):
    code, out = generate(tmp_path, libs, "bp_nothing")
    assert code == 1 and not out.exists()
    assert "unknown cell bp_nothing" in capsys.readouterr().err


def test_missing_lib_fails(tmp_path, capsys):
    code, out = generate(tmp_path, tmp_path / "nowhere")
    assert code == 1 and not out.exists()
    assert "no Liberty file" in capsys.readouterr().err


def test_garbled_lib_fails(tmp_path, libs, capsys):
    path = liberty.path_for(libs, TYPICAL)
    path.write_text(path.read_text()[:-40])
    code, out = generate(tmp_path, libs)
    assert code == 1 and not out.exists()
    assert "can't parse" in capsys.readouterr().err


@pytest.mark.parametrize("before, after, message", [
    ('related_pin : "a";', 'related_pin : "b";', "no arc from a to y"),
    ("positive_unate", "negative_unate", "negative_unate"),
])
def test_lib_with_a_wrong_arc_fails(tmp_path, libs, capsys, before, after, message):
    path = liberty.path_for(libs, TYPICAL)
    path.write_text(path.read_text().replace(before, after))
    code, out = generate(tmp_path, libs)
    assert code == 1
    assert message in capsys.readouterr().err


def test_old_model_stays_after_a_failure(tmp_path, capsys):
    out = tmp_path / "out.v"
    out.write_text("// the old model\n")
    assert verilog.main(["bp_schmitt", "--lib-dir", str(tmp_path / "nowhere"), "--out", str(out)]) == 1
    assert out.read_text() == "// the old model\n"


# functions

@pytest.mark.parametrize("function, expected", [
    ("a", "a"),
    ("!a", "~a"),
    ("a & !rst", "a & ~rst"),
    ("!a | rst", "~a | rst"),
    ("!(a & !rst)", "~(a & ~rst)"),
])
def test_function_becomes_an_expression(function, expected):
    cell = level_shifter()
    pin = Port("y", "output", "vddio", "core", function=function)
    assert verilog.expression(cell, pin) == expected


@pytest.mark.parametrize("function, message", [
    ("a & !b", "uses b, which is no input"),
    ("a + rst", "uses \\+"),
    ("", "has no function"),
])
def test_bad_function_fails(function, message):
    pin = Port("y", "output", "vddio", "core", function=function)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.expression(level_shifter(), pin)


def level_shifter():
    pins = (
        Port("a", "input", "vdd", "core"),
        Port("rst", "input", "vddio", "core"),
        Port("y", "output", "vddio", "core", function="a & !rst"),
        Port("vddio", "power"),
        Port("vdd", "power"),
        Port("vss", "ground"),
    )
    return characterise.Cell(name="bp_case", pins=pins, arcs=())
