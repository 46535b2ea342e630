import dataclasses
import re

import numpy
import pytest

from bridgepads import ROOT, compare, corners, datasheet, raw, spice
from bridgepads.compare import CompareError

CASES = ROOT / "tests/cases/compare"
STANDARD = compare.COMPARISONS["bp_pad_out_standard"]
TYPICAL = "typ_1p20V_3p30V_25C"
EXTRACTED = ROOT / "build/extracted/bp_pad_out_standard.spice"


def kit(relative):
    return spice.pdk_root() / "ihp-sg13g2" / relative


def deck():
    return compare.compared_runs((ROOT / "benches/out_standard.sp").read_text(), STANDARD)


@pytest.fixture
def netlist(tmp_path):
    """Any file stands in for our extracted netlist where no simulation runs."""
    path = tmp_path / "bp_pad_out_standard.spice"
    path.write_text("* stand-in\n")
    return path


# numbers

def test_spice_numbers():
    assert compare.spice_number("58n") == pytest.approx(58e-9)
    assert compare.spice_number("1.26um") == pytest.approx(1.26e-6)
    assert compare.spice_number("2meg") == pytest.approx(2e6)
    assert compare.spice_number("9.371E-016") == pytest.approx(9.371e-16)
    with pytest.raises(CompareError, match="not a SPICE number"):
        compare.spice_number("n58")


# the kit's diodes

def test_diode_models_read_cj0_and_cj():
    models = compare.diode_models(kit(compare.DIODE_MODELS).read_text())
    # darea gives cj0, dparea cj
    assert models["darea"] == pytest.approx(9.371e-16)
    assert models["dparea"] == pytest.approx(8.252e-16)
    assert models["dcorner"] == 0


def test_dcndiode_against_its_drawn_size(tmp_path):
    """Two dantenna of 1.26 by 27.78 um: area 0.937 fF/um2 and perimeter 0.0182 fF/um at zero bias."""
    area = 1.26 * 27.78
    perimeter = 2 * (1.26 + 27.78)
    hand = 2 * (area * 0.9371 + perimeter * 0.01821) * 1e-15
    text = "\n".join([
        "DCNDiode of the kit with the comparison's dantenna",
        compare.diode_capacitors(kit(compare.DIODE_MODELS)),
        f".include {kit(compare.KIT_NETLIST)}",
        "xdiode 0 cathode 0 sg13g2_DCNDiode",
        "vramp cathode 0 pwl(0 0 1n 1)",
        ".control",
        "tran 10p 1n",
        "meas tran charge integ i(vramp) from=0 to=1n",
        "quit",
        ".endc",
        ".end",
    ])
    found = spice.figures(spice.run(text, tmp_path, "dcndiode"))
    assert -found["charge"] / 1.0 == pytest.approx(hand, rel=0.005)
    assert hand == pytest.approx(67.72e-15, rel=0.001)


def test_diode_lines_that_cannot_be_read_fail():
    with pytest.raises(CompareError, match="can't read the diode line"):
        compare.diode_capacitors(CASES / "garbled_diodes.lib")
    with pytest.raises(CompareError, match="darea gives no cj0 or cj"):
        compare.diode_capacitors(CASES / "no_cj_diodes.lib")


# decks

def test_compared_runs_end_before_the_power_up_runs():
    text = deck()
    assert "* Power-up runs" not in text and "alterparam force_on=1" not in text
    assert text.rstrip().endswith("quit\n.endc\n\n.end")
    # the latch forcing reaches into our shifters, and acts only in the power-up runs
    assert "bforce" not in text and "xls_p" not in text
    assert "tran 10p 294n 0 200p" in text and "hiz_leak_ua" in text


def test_kit_deck_puts_the_kit_supplies_on_the_bench_nets():
    ports = compare.subckt_ports(kit(compare.KIT_NETLIST).read_text(), "sg13g2_IOPadTriOut30mA", "kit")
    assert ports == ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]
    text = compare.kit_deck(deck(), STANDARD, "sg13g2_IOPadTriOut30mA", ports)
    assert "xdut vss vdd vss vddio c2p c2p_en pad sg13g2_IOPadTriOut30mA" in text
    assert not re.search(r"(?m)^xdut .*bp_pad_out_standard$", text)
    assert "v(xdut.pgate)" in text and "v(xdut.ngate)" in text
    assert not re.search(r"xdut\.(pg|ng)\)", text)


def test_kit_runs_use_the_capacitors_only_before_the_hiz_run(netlist):
    corner = corners.find(TYPICAL)
    runs, _, _ = compare.plan(STANDARD, [corner], netlist, "ihp-sg13g2")
    cells = ("bp_pad_out_standard",) + STANDARD.kit_cells
    assert [(run.cell, run.load) for run in runs] == [
        (cell, load) for load in ("30p", "50p") for cell in cells] + [(cell, "-") for cell in cells]
    ours, kit_run = runs[0], runs[2]
    assert [name for name, _ in ours.sessions] == ["bench"]
    assert "cornerDIO.lib" in ours.sessions[0][1] and ".subckt dantenna" not in ours.sessions[0][1]
    (_, before), (_, after) = kit_run.sessions
    assert "cornerDIO.lib" not in before and before.count("C1 1 2 {") == 2 and "tran 10p 294n" in before
    assert "hiz_leak_ua" not in before
    assert "cornerDIO.lib" in after and ".subckt dantenna" not in after and "tran 10p 294n" not in after
    assert "hiz_leak_ua" in after
    assert ".param cload=30p" in before and ".param cload=50p" in runs[3].sessions[0][1]


def test_operating_points_sink_and_source_the_load_current(netlist):
    runs, _, _ = compare.plan(STANDARD, [corners.find(TYPICAL)], netlist, "ihp-sg13g2")
    (name, text), = runs[-1].sessions
    assert name == "op" and runs[-1].cell == "sg13g2_IOPadTriOut30mA"
    assert "xdut_low vss vdd vss vddio c2p_low c2p_en pad_low sg13g2_IOPadTriOut30mA" in text
    assert "xdut_high vss vdd vss vddio c2p_high c2p_en pad_high sg13g2_IOPadTriOut30mA" in text
    assert "iload_low vss pad_low 0.003" in text and "iload_high pad_high vss 0.003" in text
    options = re.search(r"(?m)^\.option .*$", (ROOT / "benches/out_standard.sp").read_text())[0]
    assert options in text and "cornerDIO.lib" in text


def test_a_deck_without_its_end_line_fails(netlist):
    other = dataclasses.replace(STANDARD, end="* no such line")
    with pytest.raises(CompareError, match="no line '\\* no such line'"):
        compare.compared_runs((ROOT / "benches/out_standard.sp").read_text(), other)
    other = dataclasses.replace(STANDARD, diodes_from="* no such run")
    with pytest.raises(CompareError, match="no line '\\* no such run'"):
        compare.plan(other, [corners.find(TYPICAL)], netlist, "ihp-sg13g2")


def test_a_kit_port_without_a_bench_net_fails(netlist):
    inout = dataclasses.replace(STANDARD, kit_cells=("sg13g2_IOPadInOut30mA",))
    with pytest.raises(CompareError, match="port p2c has no net on bench out_standard"):
        compare.plan(inout, [corners.find(TYPICAL)], netlist, "ihp-sg13g2")


def test_a_probe_without_a_kit_net_fails(netlist):
    half = dataclasses.replace(STANDARD, probes={"pg": "pgate"})
    with pytest.raises(CompareError, match="probes xdut.ng"):
        compare.plan(half, [corners.find(TYPICAL)], netlist, "ihp-sg13g2")


# the kit's files

def test_a_kit_named_nokit_stops(capsys):
    assert compare.main(["bp_pad_out_standard", "--kit", "nokit"]) == 1
    assert "kit nokit: the comparison reads the sg13g2_io cells and diode models of ihp-sg13g2" in capsys.readouterr().err


def test_a_missing_kit_netlist_stops(tmp_path, monkeypatch, netlist, capsys):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert compare.main(["bp_pad_out_standard", "--netlist", str(netlist)]) == 1
    assert "no kit netlist" in capsys.readouterr().err


def test_a_kit_cell_missing_from_the_netlist_stops(netlist):
    other = dataclasses.replace(STANDARD, kit_cells=("sg13g2_IOPadTriOut99mA",))
    with pytest.raises(CompareError, match="has no subcircuit sg13g2_IOPadTriOut99mA"):
        compare.plan(other, [corners.find(TYPICAL)], netlist, "ihp-sg13g2")


def test_an_unknown_pad_or_corner_stops(capsys):
    assert compare.main(["bp_schmitt"]) == 1
    assert "bp_schmitt has no kit comparison" in capsys.readouterr().err
    assert compare.main(["bp_pad_out_standard", "--corner", "nokit_1p20V_3p30V_25C"]) == 1
    assert "unknown Liberty corner nokit_1p20V_3p30V_25C" in capsys.readouterr().err


def test_areas_from_the_lef_files():
    assert compare.lef_area(ROOT / "lef/bp_pad_out_standard.lef", "bp_pad_out_standard") == pytest.approx(80 * 180)
    assert compare.lef_area(kit(compare.KIT_LEF), "sg13g2_IOPadTriOut16mA") == pytest.approx(80 * 180)
    with pytest.raises(CompareError, match="has no SIZE"):
        compare.lef_area(CASES / "no_size.lef", "bp_nosize")
    with pytest.raises(CompareError, match="has no macro bp_other"):
        compare.lef_area(CASES / "no_size.lef", "bp_other")


# figures from the raw files

def held_pad(folder, capacitance, rest, stop=140e-9, rest_high=None):
    """Raw files of a pad of a known capacitance, charged from 0 to 3.3 V between 60 and 65 ns."""
    time = numpy.linspace(0, stop, 1401)
    pad = numpy.interp(time, [0, 60e-9, 65e-9, stop], [0, 0, 3.3, 3.3])
    leak = numpy.where(time < 62e-9, rest, rest if rest_high is None else rest_high)
    current = capacitance * numpy.gradient(pad, time) + leak
    raw.write(folder / "hiz.raw", {"time": time, "v(pad)": pad, "i(vpad)": current})
    switching = numpy.linspace(0, 294e-9, 2941)
    core = numpy.where(switching < 128e-9, -1e-6, -3e-6)
    raw.write(folder / "functional.raw", {"time": switching, "i(vvdd)": core})


def test_raw_figures_of_a_known_pad(tmp_path):
    held_pad(tmp_path, 0.3e-12, 1e-10)
    found = compare.raw_figures(deck(), tmp_path, tmp_path)
    assert found["pad_cap_pf"] == pytest.approx(0.3, rel=0.002)
    assert found["hiz_rest_ua"] == pytest.approx(1e-4, rel=1e-6)
    # 1 uA for 100 ns and 3 uA for 100 ns of the window from 28 to 228 ns
    assert found["idd_core_5mhz_ua"] == pytest.approx(2.0, rel=0.001)


@pytest.mark.parametrize("low, high", [(1e-10, -3e-10), (-3e-10, 1e-10)])
def test_rest_current_is_the_larger_of_both_levels(tmp_path, low, high):
    held_pad(tmp_path, 0.3e-12, low, rest_high=high)
    assert compare.raw_figures(deck(), tmp_path, tmp_path)["hiz_rest_ua"] == pytest.approx(3e-4, rel=1e-6)


def test_raw_files_that_are_short_or_missing_fail(tmp_path):
    with pytest.raises(CompareError, match="no raw file"):
        compare.raw_figures(deck(), tmp_path, tmp_path)
    held_pad(tmp_path, 0.3e-12, 1e-10, stop=120e-9)
    with pytest.raises(CompareError, match="outside the run"):
        compare.raw_figures(deck(), tmp_path, tmp_path)
    raw.write(tmp_path / "hiz.raw", {"time": numpy.linspace(0, 140e-9, 11), "v(pad)": numpy.zeros(11)})
    with pytest.raises(CompareError, match="no vector i\\(vpad\\)"):
        compare.raw_figures(deck(), tmp_path, tmp_path)


def test_a_pad_that_takes_no_charge_fails(tmp_path):
    held_pad(tmp_path, 0.0, 0.0)
    with pytest.raises(CompareError, match="the pad took 0 C"):
        compare.raw_figures(deck(), tmp_path, tmp_path)


# the table

def row(figure, value, cell="bp_pad_out_standard", corner=TYPICAL, load="30p"):
    return {"figure": figure, "corner": corner, "load": load, "cell": cell, "value": value}


def test_nearer_kit_pad_in_both_orders():
    assert compare.nearer(3.3, {"a16": 4.6, "a30": 3.6}) == ("a30", 3.6)
    assert compare.nearer(3.3, {"a30": 3.6, "a16": 4.6}) == ("a30", 3.6)
    assert compare.nearer(5.0, {"a16": 4.6, "a30": 3.6}) == ("a16", 4.6)
    assert compare.ratio_text(3.3, {"sg13g2_IOPadTriOut16mA": 4.6, "sg13g2_IOPadTriOut30mA": 3.6}) == "0.917 (30 mA)"
    assert compare.ratio_text(2.0, {"x16mA": 4.0, "x30mA": 2.0}) == "1.00 (30 mA)"


def test_no_ratio_to_a_zero_or_opposite_figure():
    assert compare.ratio_text(0.7, {"x16mA": -0.5, "x30mA": -1.0}) == "no ratio"
    assert compare.ratio_text(0.1, {"x16mA": 0.0, "x30mA": 1.0}) == "no ratio"


def test_table_round_trip_and_differences(tmp_path):
    path = tmp_path / "table.csv"
    rows = [row("tplh_ns", 2.0), row("hiz_leak_ua", 0.000214), row("area_um2", 14400, corner="all", load="-")]
    compare.write_table(path, rows, "python -m bridgepads.compare bp_pad_out_standard")
    made_by, read = compare.read_table(path)
    assert made_by == "python -m bridgepads.compare bp_pad_out_standard"
    assert compare.differences(read, rows) == []

    # just past 1 % fails, just inside passes, in both orders
    assert compare.differences(read, [row("tplh_ns", 2.021)] + rows[1:]) != []
    assert compare.differences([row("tplh_ns", 2.021)] + read[1:], rows) != []
    assert compare.differences(read, [row("tplh_ns", 2.019)] + rows[1:]) == []
    # alike in print, further apart than 1 %
    assert compare.differences(read, [rows[0], row("hiz_leak_ua", 0.0002143), rows[2]]) == []

    lines = compare.differences(read[:1], rows[:2])
    assert lines == [f"hiz_leak_ua of bp_pad_out_standard at {TYPICAL}, 30p: in the run but not in the committed table"]
    lines = compare.differences(read[:2], rows[:1])
    assert lines == [f"hiz_leak_ua of bp_pad_out_standard at {TYPICAL}, 30p: in the committed table but not in the run"]


def test_a_committed_table_without_every_corner_fails():
    fresh = [row("tplh_ns", 2.0)]
    assert compare.check(fresh, fresh)[0].startswith(f"the committed table holds {TYPICAL}, not every Liberty corner")


@pytest.mark.parametrize("text, message", [
    ("figure,corner,load,cell,value\n", "first line must name the command"),
    ("# made by: x\nfigure,corner,cell,value\n", "the header must be"),
    ("# made by: x\nfigure,corner,load,cell,value\ntplh_ns,typ,30p,a,fast\n", "value fast is no number"),
    ("# made by: x\nfigure,corner,load,cell,value\ntplh_ns,typ,30p,a\n", "4 fields, expected 5"),
    ("# made by: x\nfigure,corner,load,cell,value\nspeed,typ,30p,a,1\n", "unknown figure speed"),
    ("# made by: x\nfigure,corner,load,cell,value\n", "has no figures"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(CompareError, match="no comparison table"):
        compare.read_table(tmp_path / "none.csv")


def test_the_committed_table_has_every_figure_of_every_cell():
    made_by, rows = compare.read_table(ROOT / compare.TABLE.format(cell="bp_pad_out_standard"))
    assert made_by == "python -m bridgepads.compare bp_pad_out_standard"
    cells = ("bp_pad_out_standard",) + STANDARD.kit_cells
    keys = {compare.key(entry) for entry in rows}
    wanted = {(figure.name, corner.name, load, cell) for figure in compare.DECK_FIGURES + compare.RAW_FIGURES
              for corner in corners.liberty_corners() for load in ("30p", "50p") for cell in cells}
    wanted |= {(figure.name, corner.name, "-", cell) for figure in compare.DC_FIGURES
               for corner in corners.liberty_corners() for cell in cells}
    wanted |= {("area_um2", "all", "-", cell) for cell in cells}
    assert keys == wanted
    lines = datasheet.compare_section("bp_pad_out_standard", ROOT / compare.TABLE.format(cell="bp_pad_out_standard"))
    assert [line for line in lines if line in {corner.name for corner in corners.liberty_corners()}] == [
        corner.name for corner in corners.liberty_corners()]


# second measurements, on the kit's 30 mA pad at the typical corner

KIT_30MA = "sg13g2_IOPadTriOut30mA"


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare")
    stand_in = folder / "ours.spice"
    stand_in.write_text("* stand-in\n")
    runs, _, text = compare.plan(STANDARD, [corners.find(TYPICAL)], stand_in, "ihp-sg13g2")
    run = next(run for run in runs if run.cell == KIT_30MA and run.load == "30p")
    operating = next(run for run in runs if run.cell == KIT_30MA and run.load == "-")

    # ngspice's own average of the vdd current, over the window of the vddio one
    (name, before), after = run.sessions
    line = re.search(r"(?m)^meas tran vddio_avg_a avg i\(vvddio\) (from=\S+ to=\S+)$", before)
    before = before.replace(line[0], f"{line[0]}\nmeas tran vdd_avg_a avg i(vvdd) {line[1]}")
    run = dataclasses.replace(run, sessions=((name, before), after))

    found = {entry["figure"]: entry["value"] for entry in compare.simulate(run, folder, text)}
    found.update({entry["figure"]: entry["value"] for entry in compare.simulate(operating, folder, text)})
    log = (folder / run.folder / name / f"{run.cell}.out").read_text()
    return run, found, spice.figures(log), text


def kit_pad_deck(title, corner, text, pad_source, analysis):
    """The kit's 30 mA pad with its diode models, the driver off and the pad on a source."""
    options = next(line for line in text.splitlines() if line.startswith(".option"))
    return "\n".join([
        title, spice.header(corner).rstrip("\n"), f".include {kit(compare.KIT_NETLIST)}", options,
        f"xdut vss vdd vss vddio c2p c2p_en pad {KIT_30MA}",
        "vvss vss 0 0", f"vvdd vdd 0 {corner.vdd}", f"vvddio vddio 0 {corner.vddio}",
        "vc2p c2p 0 0", "vc2p_en c2p_en 0 0", pad_source,
        ".control", *analysis, "quit", ".endc", ".end",
    ])


def test_vdd_average_against_ngspice(kit_run):
    _, found, printed, _ = kit_run
    assert found["idd_core_5mhz_ua"] == pytest.approx(-1e6 * printed["vdd_avg_a"], rel=0.005)


def test_vddio_average_against_the_charge_of_the_load(kit_run):
    """One charge of 30 pF and the pad's own capacitance to vddio per period of 200 ns, and a little more."""
    run, found, _, _ = kit_run
    least = (30e-12 + 1e-12 * found["pad_cap_pf"]) * run.corner.vddio * 5e6
    assert least < 1e-3 * found["idd_5mhz_ma"] < 1.3 * least


def test_pad_capacitance_against_an_ac_run(kit_run, tmp_path):
    """The small-signal capacitance at half of vddio, within 15 % of charge over swing."""
    run, found, _, text = kit_run
    corner = run.corner
    deck_text = kit_pad_deck("pad capacitance of the kit's 30 mA pad", corner, text,
                             f"vpad pad 0 dc {corner.vddio / 2} ac 1",
                             ["ac lin 1 1meg 1meg", "let cap = -imag(i(vpad))/(2*pi*1e6)", "print cap"])
    cap = spice.figures(spice.run(deck_text, tmp_path, "ac"))["cap"]
    assert 1e-12 * found["pad_cap_pf"] == pytest.approx(cap, rel=0.15)


def test_rest_current_against_dc_runs(kit_run, tmp_path):
    run, found, _, text = kit_run
    corner = run.corner
    deck_text = kit_pad_deck("pad current of the kit's 30 mA pad at rest", corner, text, "vpad pad 0 0",
                             [f"dc vpad 0 {corner.vddio} {corner.vddio}", "let low = abs(i(vpad)[0])",
                              "let high = abs(i(vpad)[1])", "print low", "print high"])
    printed = spice.figures(spice.run(deck_text, tmp_path, "dc"))
    assert found["hiz_rest_ua"] == pytest.approx(1e6 * max(printed["low"], printed["high"]), rel=0.1)


def test_operating_point_against_the_settled_deck(kit_run):
    """The 30 mA pad settles within the deck's reading times at 3.3 V, so both must agree."""
    _, found, _, _ = kit_run
    assert found["vol_dc_v"] == pytest.approx(found["vol_3ma_v"], abs=0.003)
    assert found["voh_drop_dc_v"] == pytest.approx(found["voh_drop_3ma_v"], abs=0.003)
