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


# three-state pads

PAD = "bp_pad_out_standard"


@pytest.fixture
def pad(monkeypatch):
    """The pad on one transition and one load, with short windows for the stand-in."""
    monkeypatch.setattr(characterise, "TRANSITIONS", {"pad": (1.0,), "core": (0.1,)})
    monkeypatch.setattr(characterise, "LOADS", {"pad": (1.0,), "core": (0.01,)})
    cell = dataclasses.replace(characterise.CELLS[PAD], settle_ns=12.0, settle_ns_per_pf=0.0,
                               options=characterise.OPTIONS, max_step_ns=0.0)
    monkeypatch.setitem(characterise.CELLS, PAD, cell)
    return cell


def pad_log(cell, corner, **fixed):
    """ngspice output for every measure of the pad's deck, settled where each one should end."""
    text = characterise.deck(cell, corner, CASES / "tristate.spice")
    names = re.findall(r"^meas tran (\w+)", text, re.M) + re.findall(r"^let (\w+)", text, re.M)
    disable = cell.arcs.index(next(arc for arc in cell.arcs if arc.kind == characterise.DISABLE))
    values = {}
    for name in names:
        if name.endswith("_end"):
            # the pad ends at its new level; a released pull-up's gate ends high, a pull-down's low
            rises = "_rise_" in name
            if name.startswith(f"x{disable}_"):
                rises = not rises
            values[name] = corner.vddio if rises else 0.0
        elif name.startswith("leak_"):
            values[name] = -1e-9
        elif name.startswith("cap_"):
            values[name] = 0.2e-12 * corner.vddio
        else:
            values[name] = 1e-9
    values.update(fixed)
    return "\n".join(f"{name} = {value:e}" for name, value in values.items() if value is not None) + "\n"


def test_pad_deck_holds_every_run_in_one_session(pad, corner):
    text = characterise.deck(pad, corner, CASES / "tristate.spice")
    assert text.count("\n.control") == 1
    # the data arc, the enable and disable arcs together, and the pad capacitance
    assert len(re.findall(r"^tran ", text, re.M)) == 3
    assert "meas tran x1_0_0_rise_delay trig v(c2p_en) val=0.6" in text
    assert re.search(r"^meas tran x2_0_0_fall_delay .* targ v\(xdut\.pg\) val=2\.97 td=\S+ rise=1$", text, re.M)
    assert re.search(r"^meas tran x2_0_0_rise_delay .* targ v\(xdut\.ng\) val=0\.33 td=\S+ fall=1$", text, re.M)
    assert re.search(r"^meas tran x2_0_0_fall_slew trig v\(xdut\.pg\) val=0\.33 .* val=2\.97 ", text, re.M)


def vector_of(text, source):
    found = re.search(rf"^alter @{source}\[pwl\] = \[ ([^\]]+) \]$", text, re.M)
    numbers = [float(word) for word in found[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_pull_parks_the_pad_until_just_before_each_enable(pad, corner):
    text = characterise.deck(pad, corner, CASES / "tristate.spice")
    enable = vector_of(text, "vin_c2p_en")
    starts = characterise.three_state_windows(pad, 0.1, 1.0)[3]
    # each window opens with an edge of c2p_en: up, down, up, down
    assert [time * 1e9 for time, _ in enable[1::2]] == pytest.approx(starts)
    assert [level for _, level in enable[2::2]] == [1.2, 0, 1.2, 0]
    low = vector_of(text, "vpull_low_pad")
    high = vector_of(text, "vpull_high_pad")
    release = characterise.RELEASE_NS
    assert low[0] == (0, characterise.PULL_SIEMENS)
    assert low[-1][0] * 1e9 == pytest.approx(starts[0] - release) and low[-1][1] == 0
    assert high[-1][0] * 1e9 == pytest.approx(starts[2] - release) and high[-1][1] == 0
    # the data input falls while the pad is parked high
    change = characterise.three_state_windows(pad, 0.1, 1.0)[2]
    data = vector_of(text, "vin_c2p")
    assert starts[1] < change < data[-1][0] * 1e9 < starts[2] - 2 * release


def test_stand_in_pad_is_characterised(pad, corner, tmp_path):
    result = characterise.characterise(pad, corner, CASES / "tristate.spice", 1.0, tmp_path)
    combinational, enable, disable = result.arcs
    assert 0 < enable.cell_rise[0][0] < 3 and 0 < enable.cell_fall[0][0] < 3
    assert enable.rise_transition[0][0] > 0
    # a gate is within 10 % of its rail after RC ln 10 and passes 10 to 90 % in RC ln 9; pg lets a
    # high pad go (1 to Z, the fall table) with 1 ns, ng a low one with 2 ns
    assert disable.cell_fall[0][0] == pytest.approx(2.303, rel=0.02)
    assert disable.cell_rise[0][0] == pytest.approx(4.605, rel=0.02)
    assert disable.fall_transition[0][0] == pytest.approx(2.197, rel=0.02)
    assert disable.rise_transition[0][0] == pytest.approx(4.394, rel=0.02)
    assert disable.rise_energy == {}
    assert result.capacitance["pad"]["rise"] == pytest.approx(0.2, rel=0.03)
    assert result.capacitance["pad"]["fall"] == pytest.approx(0.2, rel=0.03)
    assert result.capacitance["c2p_en"]["rise"] == pytest.approx(0.010, rel=0.03)
    leakage = {dict(state)["c2p_en"]: by_supply["vddio"] for state, by_supply in result.leakage.items()}
    assert leakage[0] == pytest.approx(3.3 ** 2 / 2e9 * 1e9, rel=0.01)


def test_pad_left_floating_at_half_rail_fails_without_the_pull(pad, corner, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "PULL_SIEMENS", 0.0)
    with pytest.raises(characterise.CharacteriseError, match="never passed both 10 % and 90 %"):
        characterise.characterise(pad, corner, CASES / "tristate.spice", 1.0, tmp_path)


def test_enable_energy_holds_the_disable_window_too(pad, corner):
    log = pad_log(pad, corner, x1_0_0_rise_vddio=-2e-12 / corner.vddio, x2_0_0_fall_vddio=-1e-12 / corner.vddio,
                  x1_0_0_rise_vdd=0.0, x2_0_0_fall_vdd=0.0, **{
                      f"leak_{state}_{supply}": 0.0 for state in ("c2p0_c2p_en0", "c2p0_c2p_en1",
                                                                  "c2p1_c2p_en0", "c2p1_c2p_en1")
                      for supply in ("vddio", "vdd")})
    result = characterise.results(pad, corner, log, 1.0)
    load_energy = 1e-12 * corner.vddio ** 2
    assert result.arcs[1].rise_energy["vddio"][0][0] == pytest.approx((3e-12 - load_energy) * 1e12)


@pytest.mark.parametrize("end, settled", [(3.3 * 0.979, False), (3.3 * 0.981, True)])
def test_released_gate_must_reach_its_rail(pad, corner, end, settled):
    log = pad_log(pad, corner, x2_0_0_fall_end=end)
    if settled:
        characterise.results(pad, corner, log, 1.0)
    else:
        with pytest.raises(characterise.CharacteriseError, match="pg at the end of the 1 to Z of pad"):
            characterise.results(pad, corner, log, 1.0)


@pytest.mark.parametrize("measure, message", [
    ("x2_0_0_rise_delay", "ng never came within 10 % of its off rail as pad went 0 to Z"),
    ("x2_0_0_fall_slew", "pg never passed both 10 % and 90 % as pad went 1 to Z"),
])
def test_a_disable_that_ngspice_did_not_time_fails(pad, corner, measure, message):
    log = pad_log(pad, corner, **{measure: None})
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.results(pad, corner, log, 1.0)


@pytest.mark.parametrize("charge, message", [(None, "gave no cap_pad_fall"), (0.0, "took no charge on its fall")])
def test_pad_capacitance_must_be_measured(pad, corner, charge, message):
    log = pad_log(pad, corner, cap_pad_fall=charge)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.results(pad, corner, log, 1.0)


@pytest.mark.parametrize("capacitance", [(0.23, 0.2), (0.2, 0.23)])
def test_pad_capacitance_is_the_larger_edge(corner, capacitance):
    text = liberty.library(corner, [SYNTHETIC.pad_result(corner, capacitance=capacitance)], SYNTHETIC.PAD_COMMAND)
    pad = next(pin for pin in parse_liberty(text).get_groups("cell")[0].get_groups("pin") if pin.args[0] == "pad")
    assert float(pad["capacitance"]) == pytest.approx(0.23)


def test_leakage_holds_the_pad_at_its_data_level(pad, corner):
    commands = characterise.leakage_commands(pad, corner)
    blocks = "\n".join(commands).split("\nop\n")[:-1]
    holds = [re.search(r"alter vdrive_pad dc = (\S+)", block)[1] for block in blocks]
    levels = [re.search(r"alterparam c2p_dc=(\S+)", block)[1] for block in blocks]
    assert [float(hold) for hold in holds] == [3.3 * float(level) / 1.2 for level in levels]
    assert all("alter rdrive_pad = 1" in block for block in blocks)


@pytest.mark.parametrize("change, message", [
    (dict(arcs=(characterise.Arc("c2p_en", "pad", kind=characterise.ENABLE),)), "needs exactly one"),
    (dict(stage=None), "names no output stage"),
    (dict(arcs=(characterise.Arc("c2p_en", "pad", kind="three_state_maybe"),)), "unknown kind"),
])
def test_badly_described_three_state_cell_fails(pad, corner, change, message):
    cell = dataclasses.replace(pad, **change)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.deck(cell, corner, CASES / "tristate.spice")


def test_three_state_pin_needs_a_one_input_function(pad, corner):
    pins = tuple(dataclasses.replace(pin, function="!c2p") if pin.name == "pad" else pin for pin in pad.pins)
    with pytest.raises(characterise.CharacteriseError, match="needs one input as its function"):
        characterise.deck(dataclasses.replace(pad, pins=pins), corner, CASES / "tristate.spice")


def test_pad_lib_states_a_three_state_pad(corner):
    text = liberty.library(corner, [SYNTHETIC.pad_result(corner)], SYNTHETIC.PAD_COMMAND)
    cell = parse_liberty(text).get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    pad = pins["pad"]
    assert (str(pad["direction"]), str(pad["is_pad"]), str(pad["related_power_pin"])) == ("inout", "true", "vddio")
    assert (pad["function"], pad["three_state"]) == ("c2p", "!c2p_en")
    assert [str(pins[name]["related_power_pin"]) for name in ("c2p", "c2p_en")] == ["vdd", "vdd"]
    assert "is_pad" not in str(pins["c2p"])
    timings = {(str(group["related_pin"]).strip('"'), str(group["timing_type"])): group
               for group in pad.get_groups("timing")}
    assert set(timings) == {("c2p", "combinational"), ("c2p_en", "three_state_enable"),
                            ("c2p_en", "three_state_disable")}
    assert str(timings[("c2p_en", "three_state_enable")]["timing_sense"]) == "positive_unate"
    disable = timings[("c2p_en", "three_state_disable")]
    assert str(disable["timing_sense"]) == "negative_unate"
    assert [group.group_name for group in disable.groups] == [
        "cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    powers = {str(group["related_pin"]).strip('"') for group in pad.get_groups("internal_power")}
    assert powers == {"c2p", "c2p_en"} and len(pad.get_groups("internal_power")) == 4


def test_disable_arc_is_found_by_its_kind(corner, tmp_path):
    path = tmp_path / "pad.lib"
    path.write_text(liberty.library(corner, [SYNTHETIC.pad_result(corner)], SYNTHETIC.PAD_COMMAND))
    library = liberty.read(path)
    enable = liberty.find_timing(library, path, PAD, "c2p_en", "pad", characterise.ENABLE)
    disable = liberty.find_timing(library, path, PAD, "c2p_en", "pad", characterise.DISABLE)
    assert liberty.table(path, enable, "cell_rise")[2][0][0] == pytest.approx(2.4)
    assert liberty.table(path, disable, "cell_rise")[2][0][0] == pytest.approx(1.4)
    with pytest.raises(liberty.LibertyError, match="no arc from c2p_en to pad"):
        liberty.find_timing(library, path, PAD, "c2p_en", "pad")
