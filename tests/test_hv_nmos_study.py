import math
import re

import pytest

from bridgepads import ROOT, corners, spice

from conftest import CASES, load_case

study = load_case(ROOT / "scripts/hv_nmos_study.py")
HERE = CASES / "hv_nmos"
POINT_WIDTH = 700


@pytest.fixture(scope="module")
def ss_bus():
    return study.bus_corner("ss_1p08V_3p60V_125C", 3.6)


@pytest.fixture(scope="module")
def point(ss_bus, tmp_path_factory):
    """One width at ss and 3.6 V, simulated once for every test below that reads it."""
    study.RUNS = tmp_path_factory.mktemp("hv_nmos")
    study.FROZEN = study.RUNS / "leaves"
    study.freeze_leaves()
    text, wanted = study.drive_deck(ss_bus, (POINT_WIDTH,))
    found = study.run_all([("point", text, wanted)])["point"]
    return study.drive_figures(found, ss_bus, (POINT_WIDTH,))


@pytest.fixture(scope="module")
def hv():
    return study.hv_constants()


# hand limit

@pytest.mark.parametrize("value, hand", [(1.49, 1.0), (1.0, 1.49)])
def test_hand_just_inside_in_both_orders(value, hand):
    assert study.against_hand(value, hand, "here") == pytest.approx(value / hand)


@pytest.mark.parametrize("value, hand", [(1.51, 1.0), (1.0, 1.51), (2.0, 1.0), (1.0, 2.0)])
def test_hand_just_past_and_twice_fail_in_both_orders(value, hand):
    with pytest.raises(study.StudyError, match="times its hand estimate"):
        study.against_hand(value, hand, "here")


@pytest.mark.parametrize("value, hand", [(0.0, 1.0), (-1.0, 1.0), (1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_hand_refuses_a_missing_or_garbled_figure(value, hand):
    with pytest.raises(study.StudyError, match="against a hand estimate"):
        study.against_hand(value, hand, "here")


# one simulated point of each figure

def test_discharge_time_against_its_hand_estimate(point):
    figures = point[(POINT_WIDTH, "core")]
    study.against_hand(figures["t_ns"], figures["hand_ns"], "discharge")
    with pytest.raises(study.StudyError):
        study.against_hand(figures["t_ns"], 2 * figures["hand_ns"], "discharge")
    with pytest.raises(study.StudyError):
        study.against_hand(2 * figures["t_ns"], figures["hand_ns"], "discharge")


def test_vol_gate_and_drain_against_their_hand_estimates(point, hv):
    core, drain = point[(POINT_WIDTH, "core")], point[(POINT_WIDTH, "drain")]
    junction, overlap, _, _ = study.junction_hand_pf(POINT_WIDTH, hv)
    pairs = [(core["vol_v"], core["vol_hand_v"]), (core["cg_pf"], study.gate_hand_pf(POINT_WIDTH, hv)),
             (drain["c0_pf"], junction + overlap)]
    for value, hand in pairs:
        study.against_hand(value, hand, "point")
        with pytest.raises(study.StudyError):
            study.against_hand(value, 2 * hand, "point")


def test_the_vddio_gate_is_faster_than_the_core_gate(point):
    assert point[(POINT_WIDTH, "io")]["t_ns"] < point[(POINT_WIDTH, "core")]["t_ns"] / 4


@pytest.mark.parametrize("edges", [{"pad_edge": "rise"}, {"gate_edge": "fall"}])
def test_a_wrong_edge_fails(ss_bus, point, edges):
    text, wanted = study.drive_deck(ss_bus, (POINT_WIDTH,), **edges)
    with pytest.raises(study.StudyError):
        study.run_all([("wrong_edge", text, wanted)])


def test_whole_path_against_its_parts(point):
    corner = corners.find("ss_1p08V_3p60V_125C")
    stages, _ = study.chain_stages(point[(POINT_WIDTH, "core")]["cg_pf"], study.lv_oxide())
    text, wanted = study.path_deck(corner, study.Design(POINT_WIDTH, pairs=3, nd_gates=5), stages)
    found = study.run_all([("path", text, wanted)])["path"]
    figures = study.path_figures(found, corner, "path")
    parts = figures["times"]["n_g"] + point[(POINT_WIDTH, "core")]["t_ns"]
    study.against_hand(figures["tvd_hl"], parts, "path")
    with pytest.raises(study.StudyError):
        study.against_hand(figures["tvd_hl"], 2 * parts, "path")
    assert figures["tvd_lh"] < figures["tvd_hl"]


def test_a_figure_that_ngspice_did_not_print_fails(tmp_path):
    study.RUNS = tmp_path
    deck = "* nothing measured\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(study.StudyError, match="no t_core_w1"):
        study.run_all([("empty", deck, ["t_core_w1"])])


# path figures

def path_found(pad_low=0.0, pad_high=3.6, parallel=False, **moved):
    found = {"pad_low": pad_low, "pad_high": pad_high, "q_rise": 1e-15, "q_fall": 2e-15, "i_cross": 1e-4,
             "on_n": 64.5e-9, "off_p": 60.5e-9,
             "r_sck": 5.7e-9, "r_ng": 6.0e-9, "r_pd80": 7.0e-9, "r_nd": 7.5e-9, "r_pg": 8.0e-9, "r_pad": 12.0e-9}
    for index, (first, _, _) in enumerate(study.STAGES):
        found[f"t_{first}"] = 55e-9 + index * 1e-9
    found["t_pad"] = 55e-9 + len(study.STAGES) * 1e-9
    found["t_p_g"] = 60e-9
    if parallel:
        found.update(r_ng2=7.0e-9, t_n_g2=62e-9, on_n2=62.5e-9)
    found.update(moved)
    return found


def test_path_figures_from_sck(ss_bus):
    figures = study.path_figures(path_found(), ss_bus, "here")
    assert figures["times"]["sck"] == 0 and figures["tvd_hl"] == pytest.approx(len(study.STAGES))
    assert figures["tvd_lh"] == pytest.approx(6.3)
    assert figures["tnov_f"] == pytest.approx(figures["times"]["n_g"] - 5)
    assert figures["tnov_r"] == pytest.approx(2.0) and figures["tnov_pd"] == pytest.approx(0.5)
    assert figures["crowbar_pc"] == pytest.approx(0.003)


@pytest.mark.parametrize("moved, least_f, least_r", [
    ({}, 2.0, 1.0),
    ({"r_ng2": 7.9e-9, "t_n_g2": 60.1e-9}, 0.1, 0.1),
    ({"r_ng": 7.95e-9, "t_p_g": 63.95e-9, "t_n_g2": 65e-9}, 0.05, 0.05),
])
def test_dead_times_take_the_smaller_gate_in_both_orders(ss_bus, moved, least_f, least_r):
    figures = study.path_figures(path_found(parallel=True, **moved), ss_bus, "here")
    assert figures["tnov_f"] == pytest.approx(least_f) and figures["tnov_r"] == pytest.approx(least_r)


@pytest.mark.parametrize("levels, message", [({"pad_high": 0.94 * 3.6}, "not high"),
                                             ({"pad_low": 0.06 * 3.6}, "not low")])
def test_a_pad_that_had_not_settled_fails(ss_bus, levels, message):
    with pytest.raises(study.StudyError, match=message):
        study.path_figures(path_found(**levels), ss_bus, "here")


def test_stages_out_of_order_fail(ss_bus):
    with pytest.raises(study.StudyError, match="n_g crossed before ng_pre"):
        study.path_figures(path_found(t_n_g=50e-9), ss_bus, "here")


def test_a_missing_crossing_fails(ss_bus):
    found = path_found()
    del found["r_nd"]
    with pytest.raises(KeyError):
        study.path_figures(found, ss_bus, "here")


def test_the_decks_ask_for_every_figure_they_read(ss_bus):
    text, wanted = study.path_deck(corners.find("ff_1p32V_1p60V_m40C"), study.Design(400, 100, nd_gates=0), [(2.0, 1.0)])
    for name in ("r_ng2", "t_n_g2", "r_pd80", "r_nd", "q_rise", "q_fall", "i_cross", "on_n", "on_n2", "off_p",
                 "pad_low", "pad_high"):
        assert name in wanted and f"meas tran {name} " in text
    assert "vnd nd_delayed a_p 0" in text and "*PAR" not in text and "xand_nd n_d_pre a_p nd_delayed il_core" in text
    text, _ = study.path_deck(ss_bus, study.Design(700, pairs=2, nd_gates=3), [(2.0, 1.0)], "30p")
    assert text.count("sg13g2_dlygate4sd3_1") == 3 and text.count(" sg13g2_inv_1\n") >= 4 and ".param cload=30p" in text
    assert "\nXN_PAR " not in text and "xand_nd n_d_pre a_p nd_delayed vdd vss sg13g2_and2_1" in text


@pytest.mark.parametrize("moved, overlap", [({}, -4.0), ({"off_p": 65.5e-9}, 1.0)])
def test_crowbar_triangle_from_the_first_nmos_gate(ss_bus, moved, overlap):
    figures = study.path_figures(path_found(**moved), ss_bus, "here")
    assert figures["overlap_ns"] == pytest.approx(overlap)
    assert figures["crowbar_hand_pc"] == pytest.approx(max(0.0, overlap) * 0.1 / 2)
    parallel = study.path_figures(path_found(parallel=True, off_p=63.5e-9), ss_bus, "here")
    assert parallel["overlap_ns"] == pytest.approx(1.0)


def test_without_the_interlock_the_nand_reads_vddio(ss_bus):
    text, _ = study.path_deck(ss_bus, study.Design(400, 100, interlock=False), [(2.0, 1.0)])
    assert "XN_IL2 il_mid vddio vss vss" in text and "XN_IL2 il_mid p_g" not in text


# choices

@pytest.mark.parametrize("entries", [[(0.3, "a"), (0.1, "b")], [(0.1, "b"), (0.3, "a")]])
def test_least_and_greatest_in_both_orders(entries):
    assert study.least(entries) == (0.1, "b") and study.greatest(entries) == (0.3, "a")


def test_least_of_nothing_fails():
    with pytest.raises(study.StudyError, match="nothing"):
        study.least([])


def test_least_count_just_inside_and_past():
    by_count = {2: [(0.199, "ff"), (0.5, "ss")], 3: [(0.5, "ss"), (0.2, "ff")]}
    assert study.least_count(by_count, 0.2, "here") == 3
    with pytest.raises(study.StudyError, match="3 gives 0.199 ns at ff"):
        study.least_count({2: by_count[2], 3: [(0.199, "ff")]}, 0.2, "here")


def test_least_width_just_inside_and_past():
    by_width = {1000: [(0.38, "30p"), (1.2, "50p")], 900: [(-0.01, "30p"), (0.9, "50p")]}
    assert study.least_width(by_width) == 1000
    assert study.least_width({900: by_width[900]}) is None


def test_margin_rows_come_from_the_lock():
    names, loads = study.margin_rows()
    assert len(names) == 8 and "ss_1p08V_1p60V_m40C" in names and loads == ("30p", "50p")
    assert all("1p60V" in name for name in names)


@pytest.mark.parametrize("case, message", [("limits_margins_apart.toml", "different corners"),
                                           ("limits_no_margin_corners.toml", "no corners"),
                                           ("none.toml", "no limits file")])
def test_garbled_margin_rows_fail(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.margin_rows(HERE / case)


def figures(tvd_lh=10.0, tvd_hl=10.0, tnov_r=0.5, tnov_f=0.5, tnov_pd=0.5):
    return {"tvd_lh": tvd_lh, "tvd_hl": tvd_hl, "tnov_r": tnov_r, "tnov_f": tnov_f, "tnov_pd": tnov_pd}


def test_rows_find_the_worst_and_where():
    names = ("a", "ss_1p08V_3p60V_125C")
    standard = {(name, load): figures(12.0, 11.0) for name in names for load in study.LOADS}
    improved = {(name, load): figures() for name in names for load in study.LOADS}
    improved[("a", "30p")] = figures(tvd_hl=11.01, tnov_f=0.199)
    improved[("ss_1p08V_3p60V_125C", "50p")] = figures(tvd_hl=18.01)
    found = {row[0]: row for row in study.rows(improved, standard, ("a",), study.LOADS)}
    assert found["spi_margin_hl"][3] == pytest.approx(-0.01) and found["spi_margin_hl"][4] == "a 30p"
    assert found["improved_tnov_f"][3] == pytest.approx(0.199)
    assert found["tvd_hl with the reserve"][4] == "ss_1p08V_3p60V_125C 50p"
    assert study.slack(found["tvd_hl with the reserve"]) == pytest.approx(-0.01)
    assert study.slack(found["spi_tvd_improved_hl"]) == pytest.approx(1.99)


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_choose_ranks_by_timing_slack_in_both_orders(order):
    found = {"one": [("improved_tnov_f", "min", 0.2, 0.201, "x"), ("spi_margin_hl", "min", 0.0, 0.5, "y")],
             "two": [("improved_tnov_f", "min", 0.2, 0.9, "x"), ("spi_margin_hl", "min", 0.0, 0.3, "y")]}
    name, least_slack, binding = study.choose({key: found[key] for key in order})
    assert name == "one" and least_slack == pytest.approx(0.001) and binding[0] == "improved_tnov_f"


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_choose_prefers_a_variant_that_meets_every_row(order):
    found = {"one": [("improved_tnov_r", "min", 0.2, 0.199, "x"), ("spi_margin_hl", "min", 0.0, 3.0, "y")],
             "two": [("improved_tnov_r", "min", 0.2, 0.3, "x"), ("spi_margin_hl", "min", 0.0, 0.01, "y")]}
    name, least_slack, _ = study.choose({key: found[key] for key in order})
    assert name == "two" and least_slack == pytest.approx(0.01)


def test_when_no_variant_meets_every_row_the_slack_is_negative():
    found = {"one": [("spi_margin_hl", "min", 0.0, -0.57, "ss")], "two": [("spi_margin_lh", "min", 0.0, -0.1, "ss")]}
    name, least_slack, binding = study.choose(found)
    assert name == "two" and least_slack == pytest.approx(-0.1) and binding[0] == "spi_margin_lh"


# model and cell inputs

def test_drain_formula_is_the_kit_model_one(hv):
    text = (spice.pdk_root() / study.HV_MODEL).read_text()
    even = text[text.index(".subckt sg13_hv_nmos"):].split(".else", 1)[1]
    assert "ad='max(w/ng,wmin)*z2/2*ng'" in even and "pd='(max(w/ng,wmin)+z2)*ng'" in even
    area, perimeter = study.drain_junction(700.0, 70, hv["z2"] * 1e6)
    assert area == pytest.approx(700.0 * 0.38 / 2) and perimeter == pytest.approx((10.0 + 0.38) * 70)


def test_drain_formula_refuses_an_odd_finger_count():
    with pytest.raises(study.StudyError, match="even"):
        study.drain_junction(700.0, 71, 0.38)


def test_a_model_with_two_oxides_fails():
    text = (HERE / "model_two_oxides.lib").read_text()
    section = study.model_section(text, "sg13g2_hv_nmos_psp", "case")
    with pytest.raises(study.StudyError, match="no single toxo"):
        study.one_value(section, "toxo", "case")
    with pytest.raises(study.StudyError, match="no model"):
        study.model_section(text, "sg13g2_lv_nmos_psp", "case")


def test_leaves_are_frozen_once_and_hashed(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "FROZEN", tmp_path / "leaves")
    study.freeze_leaves()
    first = study.leaf_files()
    copy = tmp_path / "leaves/bp_level_down.spice"
    copy.write_text(copy.read_text() + "* changed\n")
    study.freeze_leaves()
    second = study.leaf_files()
    assert first["bp_level_down"][1] != second["bp_level_down"][1] and not second["bp_level_down"][2]
    assert second["bp_schmitt"] == first["bp_schmitt"]
    study.freeze_leaves(again=True)
    assert study.leaf_files()["bp_level_down"][1] == first["bp_level_down"][1]


def test_a_leaf_with_other_ports_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "FROZEN", tmp_path / "leaves")
    study.freeze_leaves()
    (tmp_path / "leaves/bp_level_down.spice").write_text((HERE / "level_down_renamed.spice").read_text())
    with pytest.raises(study.StudyError, match="no subckt bp_level_down a y vddio vdd vss"):
        study.leaf_files()


def test_a_missing_frozen_leaf_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "FROZEN", tmp_path / "leaves")
    study.freeze_leaves()
    (tmp_path / "leaves/bp_schmitt.spice").unlink()
    with pytest.raises(study.StudyError, match="no frozen"):
        study.leaf_files()


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(study.StudyError, match="make gds"):
        study.standard_block_from_gds(tmp_path / "none.gds")


@pytest.mark.parametrize("deck, build", [
    ("DRIVE_DECK", lambda corner: study.drive_deck(corner, (POINT_WIDTH,))),
    ("PATH_DECK", lambda corner: study.path_deck(corner, study.Design(POINT_WIDTH), [(2.0, 1.0)])),
    ("STANDARD_DECK", lambda corner: study.standard_deck(corner)),
    ("CHAIN_DECK", lambda corner: study.chain_deck(corner, [(2.0, 1.0)], 1.0)),
])
def test_a_missing_deck_fails(monkeypatch, tmp_path, ss_bus, deck, build):
    monkeypatch.setattr(study, deck, tmp_path / "none.sp")
    with pytest.raises(study.StudyError, match="no deck"):
        build(ss_bus)


def test_chain_tapers_to_the_load():
    stages, taper = study.chain_stages(1.686, 2.2404e-9)
    assert len(stages) == study.CHAIN_STAGES and stages[0] == study.CHAIN_FIRST_UM
    assert 3.5 < taper < 4.5
    with pytest.raises(study.StudyError, match="needs no chain"):
        study.chain_stages(0.001, 2.2404e-9)


# the note quotes the report

def test_every_number_in_the_notes_tables_is_in_the_report():
    note = (ROOT / "doc/hv_nmos_at_core_voltage.rst").read_text()
    report = (ROOT / "doc/reports/hv_nmos_study.txt").read_text()
    cells = []
    for line in note.splitlines():
        if re.match(r"^\s*\S.*\s{2,}\S", line) and not set(line.strip()) <= {"=", " "}:
            cells += re.findall(r"(?<![\w.])-?\d+\.\d+(?![\w.])", line)
    assert len(cells) > 20
    missing = [cell for cell in cells if cell not in report]
    assert not missing, missing
