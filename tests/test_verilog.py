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


# three-state pad

PAD = "bp_pad_out_standard"


@pytest.fixture
def pad_libs(tmp_path):
    SYNTHETIC.write_pad_libs(tmp_path / "padlib")
    return tmp_path / "padlib"


def table_entry(libs, kind, name):
    path = liberty.path_for(libs, TYPICAL)
    timing = liberty.find_timing(liberty.read(path), path, PAD, "c2p_en", "pad", kind)
    i, j = verilog.POINT
    return liberty.table(path, timing, name)[2][i][j]


def test_pad_model_is_a_three_state_buffer(tmp_path, pad_libs):
    code, out = generate(tmp_path, pad_libs, PAD)
    assert code == 0
    text = out.read_text()
    assert "module bp_pad_out_standard (c2p, c2p_en, pad, vddio, vdd, vss);" in text
    assert "  inout pad;" in text and "output" not in text
    assert "  assign pad = ~c2p_en ? 1'bz : c2p;" in text


def test_pad_specify_takes_each_z_delay_from_its_table(tmp_path, pad_libs):
    code, out = generate(tmp_path, pad_libs, PAD)
    found = re.search(r"\(c2p_en => pad\) = \(([^)]+)\);", out.read_text())
    delays = [float(value) for value in found[1].split(",")]
    to_one = table_entry(pad_libs, characterise.ENABLE, "cell_rise")
    to_zero = table_entry(pad_libs, characterise.ENABLE, "cell_fall")
    zero_off = table_entry(pad_libs, characterise.DISABLE, "cell_rise")
    one_off = table_entry(pad_libs, characterise.DISABLE, "cell_fall")
    # all four differ, so a swapped slot shows
    assert len({to_one, to_zero, zero_off, one_off}) == 4
    assert delays == pytest.approx([to_one, to_zero, zero_off, to_one, one_off, to_zero],
                                   abs=0.5 * 10 ** -verilog.DECIMALS)
    assert re.search(r"\(c2p => pad\) = \([\d.]+, [\d.]+\);", out.read_text())


def test_pad_lib_without_its_disable_arc_fails(tmp_path, pad_libs, capsys):
    path = liberty.path_for(pad_libs, TYPICAL)
    path.write_text(path.read_text().replace("three_state_disable", "three_state_enable_rise"))
    code, out = generate(tmp_path, pad_libs, PAD)
    assert code == 1 and not out.exists()
    assert "no three_state_disable arc from c2p_en to pad" in capsys.readouterr().err


def test_three_state_condition_becomes_the_select(tmp_path):
    pin = Port("y", "inout", "vddio", "pad", function="a", three_state="rst & !a")
    assert verilog.expression(level_shifter(), pin, pin.three_state) == "rst & ~a"
