import dataclasses
import re

import pytest
from liberty.parser import parse_liberty

from bridgepads import characterise, corners, liberty

from conftest import CHARACTERISE_CASES as CASES, SYNTHETIC
TYPICAL = "typ_1p20V_3p30V_25C"



@pytest.fixture
def tiny(monkeypatch):
    """One transition and one load, and a short settling window, so that a real run takes a second."""
    monkeypatch.setattr(characterise, "TRANSITIONS", {"pad": (0.1,), "core": (0.1,)})
    monkeypatch.setattr(characterise, "LOADS", {"pad": (0.01,), "core": (0.01,)})
    cell = dataclasses.replace(characterise.CELLS["bp_schmitt"], settle_ns=1.0)
    monkeypatch.setitem(characterise.CELLS, "bp_schmitt", cell)
    return cell


@pytest.fixture
def corner():
    return corners.find(TYPICAL)


def run_case(cell, corner, case, folder):
    return characterise.characterise(cell, corner, CASES / f"{case}.spice", 1.0, folder)


def main(tmp_path, *words):
    return characterise.main([*words, "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])


# mocked ngspice output

def fake_log(cell, corner, netlist, value=lambda name: 1e-10, **fixed):
    text = characterise.deck(cell, corner, netlist)
    names = re.findall(r"^meas tran (\w+)", text, re.M) + re.findall(r"^let (\w+)", text, re.M)
    lines = []
    for name in names:
        if name in fixed:
            if fixed[name] is not None:
                lines.append(f"{name} = {fixed[name]:e}")
        elif name.endswith("_rise_end"):
            lines.append(f"{name} = {characterise.swing(cell, cell.pin('y'), corner):e}")
        elif name.endswith("_fall_end"):
            lines.append(f"{name} = 0")
        else:
            lines.append(f"{name} = {value(name):e}")
    return "\n".join(lines) + "\n"


def test_one_session_holds_both_edges_of_every_point(corner):
    cell = characterise.CELLS["bp_schmitt"]
    text = characterise.deck(cell, corner, CASES / "buffer.spice")
    points = characterise.grid(cell, cell.arcs[0]).points
    assert text.count("\n.control") == 1
    assert len(re.findall(r"^tran ", text, re.M)) == len(points) == 12
    for i, j in points:
        assert f"meas tran x0_{i}_{j}_rise_delay" in text
        assert f"meas tran x0_{i}_{j}_fall_delay" in text


def test_energy_is_supply_energy_less_leakage_and_load(tiny, corner):
    log = fake_log(tiny, corner, CASES / "buffer.spice", value=lambda name: 0.0,
                   x0_0_0_rise_vdd=-1e-13 / 1.2, x0_0_0_fall_vdd=-2e-14 / 1.2,
                   x0_0_0_rise_vddio=-3.3e-13 / 3.3, x0_0_0_fall_vddio=0.0,
                   x0_0_0_rise_delay=1e-10, x0_0_0_fall_delay=1e-10,
                   x0_0_0_rise_slew=5e-11, x0_0_0_fall_slew=5e-11,
                   leak_a1_vdd=-1e-9, leak_a0_vdd=0.0, leak_a0_vddio=0.0, leak_a1_vddio=0.0)
    result = characterise.results(tiny, corner, log, 1.0)
    arc = result.arcs[0]
    window = characterise.windows(tiny, 0.1)[1] * 1e-9
    load_energy = 0.01e-12 * 1.2 ** 2
    assert arc.rise_energy["vdd"][0][0] == pytest.approx((1e-13 - 1.2e-9 * window - load_energy) * 1e12)
    assert arc.rise_energy["vddio"][0][0] == pytest.approx(0.33)
    assert arc.fall_energy["vdd"][0][0] == pytest.approx(0.02)


def test_outputs_switching_together_share_the_edge_energy(corner, monkeypatch):
    monkeypatch.setattr(characterise, "TRANSITIONS", {"pad": (0.1,), "core": (0.1,)})
    cell = dataclasses.replace(characterise.CELLS["bp_level_up"], settle_ns=1.0, loads=(0.01,))
    drawn = 2e-12
    energies = {f"x{n}_0_0_fall_vddio": -drawn / corner.vddio for n in range(len(cell.arcs))}
    log = fake_log(cell, corner, CASES / "buffer.spice",
                   value=lambda name: 0.0 if name.startswith("leak") else 5e-11, **energies)
    result = characterise.results(cell, corner, log, 1.0)
    # a switches y and y_n together, and so does rst
    for arc in result.arcs:
        assert arc.fall_energy["vddio"][0][0] == pytest.approx(drawn * 1e12 / 2)


def level_up_result(corner, monkeypatch):
    monkeypatch.setattr(characterise, "TRANSITIONS", {"pad": (0.1,), "core": (0.1,)})
    cell = dataclasses.replace(characterise.CELLS["bp_level_up"], settle_ns=1.0, loads=(0.01,))
    log = fake_log(cell, corner, CASES / "buffer.spice", value=lambda name: 0.0 if name.startswith("leak") else 5e-11)
    return characterise.results(cell, corner, log, 1.0)


def test_level_shifter_lib_states_its_levels(corner, monkeypatch):
    text = liberty.library(corner, [level_up_result(corner, monkeypatch)], SYNTHETIC.COMMAND)
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    assert str(cell["is_level_shifter"]) == "true" and str(cell["level_shifter_type"]) == "LH"
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert str(pins["a"]["level_shifter_data_pin"]) == "true" and pins["a"]["level_shifter_enable_pin"] is None
    assert str(pins["rst"]["level_shifter_enable_pin"]) == "true"
    assert [str(pins[name]["input_voltage"]) for name in ("a", "rst")] == ["vdd_input", "vddio_input"]
    assert [str(pins[name]["output_voltage"]) for name in ("y", "y_n")] == ["vddio_output"] * 2
    assert [str(pins[name]["related_power_pin"]) for name in ("a", "rst", "y", "y_n")] == ["vdd", "vddio", "vddio", "vddio"]
    groups = {str(group.args[0]): group for group in library.get_groups("input_voltage")}
    assert float(groups["vdd_input"]["vih"]) == pytest.approx(0.7 * corner.vdd)
    assert float(groups["vddio_input"]["vil"]) == pytest.approx(0.3 * corner.vddio)


def test_lib_without_a_level_shifter_has_no_level_groups(tiny, corner):
    text = liberty.library(corner, [SYNTHETIC.cell_result(corner)], SYNTHETIC.COMMAND)
    assert "input_voltage" not in text and "is_level_shifter" not in text


def test_a_measure_that_ngspice_did_not_print_fails(tiny, corner):
    log = fake_log(tiny, corner, CASES / "buffer.spice", x0_0_0_fall_slew=None)
    with pytest.raises(characterise.CharacteriseError, match="gave no x0_0_0_fall_slew"):
        characterise.results(tiny, corner, log, 1.0)


def test_an_empty_log_fails(tiny, corner):
    with pytest.raises(characterise.CharacteriseError, match="ngspice gave no"):
        characterise.results(tiny, corner, "", 1.0)


def test_a_slew_of_zero_fails(tiny, corner):
    log = fake_log(tiny, corner, CASES / "buffer.spice", x0_0_0_rise_slew=0.0)
    with pytest.raises(characterise.CharacteriseError, match="rise_slew"):
        characterise.results(tiny, corner, log, 1.0)


@pytest.mark.parametrize("end, settled", [(1.2 * 0.979, False), (1.2 * 0.981, True)])
def test_output_must_settle_within_two_percent(tiny, corner, end, settled):
    log = fake_log(tiny, corner, CASES / "buffer.spice", x0_0_0_rise_end=end)
    if settled:
        characterise.results(tiny, corner, log, 1.0)
    else:
        with pytest.raises(characterise.CharacteriseError, match="not settled"):
            characterise.results(tiny, corner, log, 1.0)


# worst picks

@pytest.mark.parametrize("leakage", [(3.0, 1.0), (1.0, 3.0)])
def test_cell_leakage_is_the_larger_state(corner, leakage):
    result = SYNTHETIC.cell_result(corner, leakage=leakage)
    assert result.cell_leakage == pytest.approx(3.0)
    text = liberty.library(corner, [result], SYNTHETIC.COMMAND)
    assert "cell_leakage_power : 3;" in text


@pytest.mark.parametrize("capacitance", [(0.013, 0.011), (0.011, 0.013)])
def test_pin_capacitance_is_the_larger_edge(corner, capacitance):
    result = SYNTHETIC.cell_result(corner, capacitance=capacitance)
    text = liberty.library(corner, [result], SYNTHETIC.COMMAND)
    assert "capacitance : 0.013;" in text
    assert f"rise_capacitance : {capacitance[0]:g};" in text


# real runs on stand-in netlists

def test_buffer_is_characterised(tiny, corner, tmp_path):
    result = run_case(tiny, corner, "buffer", tmp_path)
    arc = result.arcs[0]
    assert 0 < arc.cell_rise[0][0] < 0.1
    assert 0 < arc.fall_transition[0][0] < 0.1
    assert result.capacitance["a"]["rise"] == pytest.approx(0.010, rel=0.02)
    leakage = {state[0][1]: sum(by_supply.values()) for state, by_supply in result.leakage.items()}
    assert leakage[0] == pytest.approx(1.2 ** 2 / 1e9 * 1e9 + 3.3 ** 2 / 2e9 * 1e9, rel=1e-3)


def test_leakage_is_taken_at_each_input_state(tiny, corner, tmp_path):
    result = run_case(tiny, corner, "state_leak", tmp_path)
    vdd = {state[0][1]: by_supply["vdd"] for state, by_supply in result.leakage.items()}
    assert vdd[0] == pytest.approx(0.0, abs=1e-3)
    assert vdd[1] == pytest.approx(1e-9 * 1.2 * 1e9, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("half", "y never crossed 50 % on its rise"),
    ("ninety", "never passed both 10 % and 90 % on its rise"),
    ("unsettled", "not settled to 1.2 V"),
    ("broken", "ngspice failed"),
])
def test_bad_run_fails(tiny, corner, tmp_path, case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        run_case(tiny, corner, case, tmp_path)


def test_corner_of_another_kit_fails(tiny, tmp_path):
    nokit = corners.Corner(name="nokit", process="nokit", vdd=1.2, temp=25, vddio=3.3)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        run_case(tiny, nokit, "buffer", tmp_path)


# netlist, layout and command line

@pytest.mark.parametrize("case, message", [
    ("missing", "no netlist"),
    ("open_subckt", "no .ends"),
    ("swapped_ports", "has ports a y vdd vddio vss"),
    ("synthetic", "holds no .subckt"),
])
def test_bad_netlist_fails(case, message):
    path = CASES / (f"{case}.py" if case == "synthetic" else f"{case}.spice")
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_subckt(characterise.CELLS["bp_schmitt"], path)


def test_unknown_cell_fails(tmp_path, capsys):
    assert main(tmp_path, "bp_nothing", "--area", "1") == 1
    assert "unknown cell bp_nothing" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(tmp_path, "bp_schmitt", "--corner", "nokit", "--area", "1",
                "--netlist", str(CASES / "buffer.spice")) == 1
    assert "unknown Liberty corner nokit" in capsys.readouterr().err


def test_limits_of_another_kit_fail(tmp_path, capsys):
    assert main(tmp_path, "bp_schmitt", "--limits", str(CASES / "nokit.limits.toml"), "--area", "1",
                "--netlist", str(CASES / "buffer.spice")) == 1
    assert "kit nokit" in capsys.readouterr().err


@pytest.mark.parametrize("setting, jobs, message", [
    ("two", None, "BRIDGEPADS_JOBS=two is not a count"),
    ("2", "0", "at least one worker"),
])
def test_bad_worker_count_fails(tmp_path, monkeypatch, capsys, setting, jobs, message):
    monkeypatch.setenv("BRIDGEPADS_JOBS", setting)
    words = ["bp_schmitt", "--area", "1", "--netlist", str(CASES / "buffer.spice")]
    if jobs is not None:
        words += ["--jobs", jobs]
    assert main(tmp_path, *words) == 1
    assert message in capsys.readouterr().err


def test_failed_run_leaves_the_old_lib(tiny, tmp_path, capsys):
    old = liberty.path_for(tmp_path / "lib", TYPICAL)
    old.parent.mkdir()
    old.write_text("/* the old file */\n")
    assert main(tmp_path, "bp_schmitt", "--corner", TYPICAL, "--corner", "fast_1p32V_3p60V_m40C",
                "--area", "1", "--netlist", str(CASES / "half.spice"), "--jobs", "1") == 1
    assert "no Liberty file was written" in capsys.readouterr().err
    assert old.read_text() == "/* the old file */\n"
    assert sorted(path.name for path in old.parent.iterdir()) == [old.name]


def test_lib_carries_supplies_and_thresholds(tiny, tmp_path):
    assert main(tmp_path, "bp_schmitt", "--corner", TYPICAL, "--area", "651.5",
                "--netlist", str(CASES / "buffer.spice"), "--jobs", "1") == 0
    path = liberty.path_for(tmp_path / "lib", TYPICAL)
    text = path.read_text()
    assert text.startswith("/* python -m bridgepads.characterise bp_schmitt --netlist ")
    library = parse_liberty(text)
    assert [list(entry) for entry in library.get_attributes("voltage_map")] == [
        ["vdd", 1.2], ["vddio", 3.3], ["vss", 0]]
    for name, value in (("input_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                        ("slew_lower_threshold_pct_rise", 10), ("slew_upper_threshold_pct_fall", 90),
                        ("nom_voltage", 1.2), ("nom_temperature", 25)):
        assert library[name] == value
    cell = liberty.find_cell(library, path, "bp_schmitt")
    assert cell["area"] == 651.5
    assert {str(group.args[0]): group["pg_type"] for group in cell.get_groups("pg_pin")} == {
        "vddio": "primary_power", "vdd": "primary_power", "vss": "primary_ground"}
    pins = {str(group.args[0]): group for group in cell.get_groups("pin")}
    assert (pins["a"]["related_power_pin"], pins["a"]["related_ground_pin"]) == ("vddio", "vss")
    assert (pins["y"]["related_power_pin"], pins["y"]["related_ground_pin"]) == ("vdd", "vss")
    assert not list((tmp_path / "lib").glob("*.partial"))


# layout area

def write_gds(path, boundary=True):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bp_schmitt")
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 5000, 5000))
    if boundary:
        top.shapes(layout.layer(189, 0)).insert(kdb.Box(0, 0, 10000, 20000))
    layout.write(str(path))
    return path


def test_area_is_the_prboundary(tmp_path):
    path = write_gds(tmp_path / "bp_schmitt.gds")
    assert characterise.layout_area(characterise.CELLS["bp_schmitt"], path) == pytest.approx(200.0)


@pytest.mark.parametrize("case, message", [
    ("missing", "no layout"), ("no_boundary", "no prBoundary"), ("garbled", "can't read")])
def test_bad_layout_fails(tmp_path, case, message):
    path = tmp_path / "bp_schmitt.gds"
    if case == "no_boundary":
        write_gds(path, boundary=False)
    elif case == "garbled":
        path.write_text("not a layout\n")
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.layout_area(characterise.CELLS["bp_schmitt"], path)


def test_garbled_limits_fail(tmp_path, capsys):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = \n')
    assert main(tmp_path, "bp_schmitt", "--limits", str(limits), "--area", "1",
                "--netlist", str(CASES / "buffer.spice")) == 1
    assert "garbled.limits.toml" in capsys.readouterr().err


def test_side_inputs_hold_the_levels_of_each_arc(corner):
    cell = characterise.CELLS["bp_level_up"]
    by_arc = {(arc.related, arc.pin): characterise.arc_commands(cell, corner, n, arc)[:4]
              for n, arc in enumerate(cell.arcs)}
    assert by_arc[("a", "y")] == ["alterparam a_low=0", "alterparam a_high=1.2",
                                  "alterparam rst_low=0", "alterparam rst_high=0"]
    assert by_arc[("rst", "y")] == ["alterparam a_low=1.2", "alterparam a_high=1.2",
                                    "alterparam rst_low=0", "alterparam rst_high=3.3"]


def test_illegal_inputs_get_no_leakage_state():
    cell = dataclasses.replace(characterise.CELLS["bp_level_up"], illegal=((("a", 0), ("rst", 1)),))
    states = list(characterise.states(cell))
    assert len(states) == 3 and {"a": 0, "rst": 1} not in states


def test_leakage_op_sees_each_state_in_dc_and_at_time_zero(corner):
    # ngspice's op can fall back to the pwl's value at time 0, so both must hold the state
    cell = characterise.CELLS["bp_level_up"]
    commands = characterise.leakage_commands(cell, corner)
    blocks = "\n".join(commands).split("\nop\n")[:-1]
    assert len(blocks) == 4
    for block in blocks:
        values = dict(line.split()[1].split("=") for line in block.splitlines() if line.startswith("alterparam"))
        for pin in ("a", "rst"):
            assert values[f"{pin}_dc"] == values[f"{pin}_low"] == values[f"{pin}_high"]
        assert block.splitlines()[-2:] == ["reset", "option gmin=1e-15"]
