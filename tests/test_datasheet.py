import json
import re
import shutil

import pytest

from bridgepads import ROOT, characterise, datasheet

from conftest import CHARACTERISE_CASES as CASES, SYNTHETIC



@pytest.fixture
def run(tmp_path):
    """A signoff run folder with values.csv and report.json, and Liberty files for the five corners."""
    spec = tmp_path / "signoff" / "bridgepads" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "report.json", spec.parent / "report.json")
    SYNTHETIC.write_libs(tmp_path / "lib")
    return tmp_path


def generate(run, values=None, name="bp_schmitt"):
    out = run / "out.rst"
    values = values or run / "signoff" / "bridgepads" / "spec" / "values.csv"
    code = datasheet.main([name, "--values", str(values), "--lib-dir", str(run / "lib"), "--out", str(out)])
    return code, out


def test_page_has_ports_rows_and_delays(run):
    code, out = generate(run)
    assert code == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. python -m bridgepads.datasheet bp_schmitt")
    for heading in ("Ports", "Specification", "Delays"):
        assert f"\n{heading}\n" in text
    assert "a      input      vddio, pad side" in text
    assert "y = a" in text
    assert "  50.9  " in text and "  43.7  " in text and "  7.1  " in text
    assert "at most 70" in text


def test_every_figure_names_its_source(run):
    code, out = generate(run)
    text = out.read_text()
    digest = datasheet.run_identity(run / "signoff" / "bridgepads" / "spec" / "values.csv")[0]
    threshold_rows = [line for line in text.splitlines() if line.startswith("typ_1p20V_3p30V_25C  ")]
    assert len(threshold_rows) == 3
    assert threshold_rows[0].endswith(digest)
    assert all(row.endswith("bridgepads_typ_1p20V_3p30V_25C.lib") for row in threshold_rows[1:])
    assert "signoff 1.6c" in text
    assert f"`{SYNTHETIC.COMMAND}`" in text


def test_delays_come_from_each_corners_lib(run):
    code, out = generate(run)
    rows = [line.split() for line in out.read_text().splitlines() if line.endswith(".lib")][:5]
    assert len(rows) == 5
    rises = [float(row[1]) for row in rows]
    assert rises == sorted(rises) and rises[0] < rises[-1]


def test_run_without_report_fails(run, capsys):
    (run / "signoff" / "bridgepads" / "report.json").unlink()
    code, out = generate(run)
    assert code == 1 and not out.exists()
    assert "neither a signoff run with its report.json nor a signoff sim" in capsys.readouterr().err


def test_values_of_signoff_sim_name_the_command(run):
    sim = run / "signoff" / "bridgepads.sim.schmitt" / "spec"
    sim.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", sim / "values.csv")
    code, out = generate(run, values=sim / "values.csv")
    assert code == 0
    text = " ".join(out.read_text().split())
    assert "measured by `signoff sim signoff/bridgepads.toml schmitt` on the extracted netlist" in text
    assert "layout signoff sim schmitt" in text


def test_schematic_values_say_so(run):
    values = run / "signoff" / "bridgepads" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",layout", ",schematic"))
    code, out = generate(run)
    assert code == 0
    assert " on the schematic, and are read" in " ".join(out.read_text().split())


def test_missing_values_fail(run, capsys):
    code, out = generate(run, values=run / "nowhere" / "spec" / "values.csv")
    assert code == 1 and not out.exists()
    assert "run `signoff run signoff/bridgepads.toml` first" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("row;where;value\n", "header"),
    ("row,where,value,unit,netlist\nschmitt_vt_rise,typ_1p20V_3p30V_25C,high,%,layout\n", "no number"),
    ("row,where,value,unit,netlist\nschmitt_vt_rise,typ_1p20V_3p30V_25C,50\n", "3 fields"),
])
def test_garbled_values_fail(run, capsys, text, message):
    values = run / "signoff" / "bridgepads" / "spec" / "values.csv"
    values.write_text(text)
    code, out = generate(run)
    assert code == 1 and not out.exists()
    assert message in capsys.readouterr().err


def test_values_without_the_cells_rows_say_so(run):
    # signoff writes no figure of a row of which any point gave none
    values = run / "signoff" / "bridgepads" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\nother_row,typ_1p20V_3p30V_25C,50,%,layout\n")
    code, out = generate(run)
    assert code == 0
    assert "wrote no figure of the rows of bp_schmitt" in " ".join(out.read_text().split())


def test_garbled_report_fails(run, capsys):
    (run / "signoff" / "bridgepads" / "report.json").write_text(json.dumps({"name": "bridgepads"}))
    code, out = generate(run)
    assert code == 1
    assert "identity" in capsys.readouterr().err


def test_missing_lib_fails(run, capsys):
    next((run / "lib").glob("*slow_1p08V_1p60V*")).unlink()
    code, out = generate(run)
    assert code == 1 and not out.exists()
    assert "no Liberty file" in capsys.readouterr().err


def test_unknown_cell_fails(run, capsys):
    code, out = generate(run, name="bp_nothing")
    assert code == 1
    assert "unknown cell bp_nothing" in capsys.readouterr().err


@pytest.mark.parametrize("value, text", [(-1e-9, "0.0"), (-0.04, "0.0"), (-0.06, "-0.1"), (0.04, "0.0"), (12.34, "12.3")])
def test_a_figure_that_rounds_to_zero_has_no_sign(value, text):
    assert datasheet.printed("{:.1f}", value) == text


def test_upset_rows_point_to_their_own_page(run):
    code, out = generate(run)
    text = out.read_text()
    assert "least critical charge" not in text
    assert "The critical charge of every internal node of bp_schmitt is tabulated in doc/upset.rst." in text


# text that a cell module places around its specification tables

def test_open_case_follows_the_specification_tables(run):
    code, out = generate(run)
    text = out.read_text()
    sentence = "The voltage across the LV PMOS passes the 1.45 V rating"
    spec, delays = text.index("\nSpecification\n"), text.index("\nDelays\n")
    last_table = text.rindex("====\n", spec, delays)
    assert last_table < text.index(sentence) < delays


def test_power_up_conditions_precede_the_specification_tables():
    cell = characterise.find_cell("bp_pad_out_standard")
    values = ROOT / "doc/reports/out_standard_values.csv"
    lines = datasheet.spec_section(cell, datasheet.spec_rows(cell, ROOT / datasheet.CONFIG),
                                   datasheet.read_values(values), datasheet.run_identity(values),
                                   datasheet.cell_lines(cell.name, "spec_conditions"))
    condition = next(number for number, line in enumerate(lines) if line.startswith("The power-up rows hold c2p_en low"))
    first_table = next(number for number, line in enumerate(lines) if line.startswith("===="))
    assert 2 < condition < first_table


def test_a_cell_without_a_hook_gets_no_lines():
    assert datasheet.cell_lines("bp_level_up", "spec_conditions") == []
    assert datasheet.cell_lines("bp_level_up", "spec_open_cases") == []


# three-state pad

def pad_delays(tmp_path):
    SYNTHETIC.write_pad_libs(tmp_path / "padlib")
    cell = characterise.find_cell("bp_pad_out_standard")
    return cell, "\n".join(datasheet.delay_section(cell, datasheet.corner_figures(cell, tmp_path / "padlib")))


def test_pad_delays_name_each_arc(tmp_path):
    cell, text = pad_delays(tmp_path)
    rows = [re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith("typ_1p20V_3p30V_25C ")]
    assert [row[1] for row in rows[:3]] == ["c2p to pad", "c2p_en to pad, enable", "c2p_en to pad, disable"]
    assert rows[2][2:] == ["1.500", "1.300", "0.500", "0.400", "bridgepads_typ_1p20V_3p30V_25C.lib"]
    assert rows[1][2:4] == ["2.550", "2.150"]
    assert "0 to Z and 1 to Z" in " ".join(text.split())
    assert "a load of 30 pF" in text


def test_pad_capacitance_is_given_in_pf(tmp_path):
    cell, text = pad_delays(tmp_path)
    assert "pad capacitance (pF)" in text and "c2p capacitance (fF)" in text
    row = next(line for line in text.splitlines() if line.startswith("typ_1p20V_3p30V_25C ") and "9.00" in line)
    assert "  0.21  " in row and "  2510  " in row


def test_pad_port_states_its_high_impedance():
    text = "\n".join(datasheet.ports_section(characterise.find_cell("bp_pad_out_standard")))
    assert "pad = c2p, high impedance while !c2p_en" in text


def test_pad_lib_without_disable_tables_fails(tmp_path, capsys):
    SYNTHETIC.write_pad_libs(tmp_path / "padlib")
    path = next((tmp_path / "padlib").glob("*slow_1p08V_1p60V*"))
    path.write_text(path.read_text().replace("timing_type : three_state_disable", "timing_type : combinational"))
    cell = characterise.find_cell("bp_pad_out_standard")
    with pytest.raises(Exception, match="no three_state_disable arc"):
        datasheet.corner_figures(cell, tmp_path / "padlib")


# worst point of a row

@pytest.mark.parametrize("row, found, wanted", [
    ({"name": "gap", "min": 0.2}, [(0.5, "a"), (0.3, "b")], (0.3, "b")),
    ({"name": "gap", "min": 0.2}, [(0.3, "b"), (0.5, "a")], (0.3, "b")),
    ({"name": "leak", "max": 1.0}, [(0.2, "a"), (0.7, "b")], (0.7, "b")),
    ({"name": "leak", "max": 1.0}, [(0.7, "b"), (0.2, "a")], (0.7, "b")),
    ({"name": "delay"}, [(3.1, "a"), (9.4, "b")], (9.4, "b")),
    ({"name": "delay"}, [(9.4, "b"), (3.1, "a")], (9.4, "b")),
])
def test_worst_point_in_both_orders(row, found, wanted):
    assert datasheet.worst(row, found) == wanted


def test_worst_of_no_figure_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "gap", "min": 0.2}, [])
