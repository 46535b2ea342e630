import math
from dataclasses import replace

import pytest

from bridgepads import ROOT, bench, corners, spice

from conftest import CASES, crossings

TYPICAL = "typ_1p20V_3p30V_25C"
SCHEMATIC = ROOT / "cells/bp_level_up/bp_level_up.spice"
POWERUP = bench.BENCHES["level_up_powerup"]
SWITCHING = bench.BENCHES["level_up"]
NONOVERLAP = bench.BENCHES["nonoverlap"]

# HV gate oxide of the kit's models (toxo, sg13g2_moshv_parm.lib) and the bench's load devices
EPSILON_OX = 3.9 * 8.854e-12
LOAD_PMOS_UM2, LOAD_NMOS_UM2 = 20 * 0.45, 10 * 0.45
TOX_PMOS, TOX_NMOS = 6.945e-9, 7.4256e-9


@pytest.fixture
def typical():
    return [corners.find(TYPICAL)]


# decks

def test_variant_params_follow_the_decks_own(typical):
    body = (ROOT / POWERUP.deck).read_text()
    text = bench.deck(POWERUP, typical[0], POWERUP.variants[2], SCHEMATIC, body)
    assert text.splitlines()[0] == body.splitlines()[0]
    assert text.index(".param ramp=10u") < text.index(".param ramp=1m cload_y=50f cload_yn=0")
    assert text.rstrip().endswith(".end")


def test_deck_without_end_fails(typical):
    with pytest.raises(bench.BenchError, match="does not end with .end"):
        bench.deck(SWITCHING, typical[0], SWITCHING.variants[0], SCHEMATIC, "* title\nr1 a 0 1\n")


# limits

def figures(**changes):
    found = {name: 50.0 for name in POWERUP.figures}
    found.update(y_end_pct=1.0, x_end_pct=1.0, yn_end_pct=99.0, xn_end_pct=99.0)
    found.update(changes)
    return found


@pytest.mark.parametrize("changes, problem", [
    ({}, None),
    ({"y_end_pct": 10.0}, None),
    ({"y_end_pct": 10.01}, "y_end_pct = 10.01, over 10"),
    ({"yn_end_pct": 90.0}, None),
    ({"yn_end_pct": 89.99}, "yn_end_pct = 89.99, under 90"),
])
def test_limits_just_inside_and_past(changes, problem):
    values, problems = bench.judge(POWERUP, TYPICAL, "1ms_y_heavy", figures(**changes))
    assert problems == ([] if problem is None else [f"level_up_powerup at {TYPICAL} (1ms_y_heavy): {problem}"])


@pytest.mark.parametrize("changes, message", [
    ({"y_end_pct": None}, "printed no y_end_pct"),
    ({"y_end_pct": math.nan}, "y_end_pct is nan"),
])
def test_missing_or_bad_figure_fails(changes, message):
    found = figures()
    for name, value in changes.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    with pytest.raises(bench.BenchError, match=message):
        bench.judge(POWERUP, TYPICAL, "1ms_y_heavy", found)


def test_limit_on_an_unknown_figure_fails():
    broken = replace(POWERUP, limits={"nothing_pct": (0, 1)})
    with pytest.raises(bench.BenchError, match="nothing_pct, which is no figure"):
        bench.judge(broken, TYPICAL, "1ms_y_heavy", figures())


# real runs on the schematic and on a stand-in

def test_switching_bench_on_the_schematic(typical, tmp_path):
    rows, problems = bench.run_bench(SWITCHING, typical, SCHEMATIC, tmp_path, 2)
    found = {row[3]: row[4] for row in rows}
    assert problems == []
    assert 0 < found["a_y_rise_ns"] < 5 and 0 < found["rst_y_fall_ns"] < 5
    # the load is the gate of the assumed driver stage: C = eps_ox * area / tox
    hand = EPSILON_OX * (LOAD_PMOS_UM2 / TOX_PMOS + LOAD_NMOS_UM2 / TOX_NMOS) * 1e-12 * 1e15
    assert found["load_ff"] == pytest.approx(hand, rel=0.25)


def wrdata_rows(path):
    return [[float(field) for field in line.split()] for line in path.read_text().splitlines() if line.strip()]


def test_nonoverlap_gaps_against_the_waveforms(typical, tmp_path):
    # the gaps of the deck's .meas lines, against crossings read from the same run's waveforms
    body = (ROOT / NONOVERLAP.deck).read_text().replace(
        "\n.end", "\n.control\nrun\nwrdata gates.txt v(pg) v(ng)\n.endc\n.end")
    netlist = ROOT / "cells/bp_nonoverlap/bp_nonoverlap.spice"
    corner = typical[0]
    log = spice.run(bench.deck(NONOVERLAP, corner, NONOVERLAP.variants[0], netlist, body), tmp_path, "gaps")
    found = spice.figures(log)
    half = corner.vddio / 2
    # wrdata writes the scale before each vector: time, v(pg), time, v(ng)
    pg = dict((edge, time) for time, edge in reversed(crossings(wrdata_rows(tmp_path / "gates.txt"), 1, half)))
    ng = dict((edge, time) for time, edge in reversed(crossings(wrdata_rows(tmp_path / "gates.txt"), 3, half)))
    assert found["gap_fall_ns"] == pytest.approx((ng["rise"] - pg["rise"]) * 1e9, rel=0.02)
    assert found["gap_rise_ns"] == pytest.approx((pg["fall"] - ng["fall"]) * 1e9, rel=0.02)
    assert found["gap_fall_ns"] > 0.2 and found["gap_rise_ns"] > 0.2


def test_powerup_bench_catches_a_shifter_that_comes_up_wrong(typical, tmp_path):
    rows, problems = bench.run_bench(POWERUP, typical, CASES / "bench" / "stuck_level_up.spice", tmp_path, 2)
    assert len(rows) == len(POWERUP.figures) * len(POWERUP.variants)
    assert any("y_end_pct = 100, over 10" in problem for problem in problems)
    assert any("yn_end_pct = " in problem and "under 90" in problem for problem in problems)


@pytest.mark.parametrize("netlist, deck, message", [
    ("nowhere.spice", None, "no netlist"),
    (None, "benches/nowhere.sp", "no deck"),
])
def test_missing_inputs_fail(typical, tmp_path, netlist, deck, message):
    chosen = replace(SWITCHING, deck=deck) if deck else SWITCHING
    path = tmp_path / netlist if netlist else SCHEMATIC
    with pytest.raises(bench.BenchError, match=message):
        bench.run_bench(chosen, typical, path, tmp_path, 1)


def test_failed_run_fails(typical, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* no subckt here\n")
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_bench(SWITCHING, typical, broken, tmp_path / "runs", 1)


# figures file

def test_rows_round_trip(tmp_path):
    rows = [("level_up", TYPICAL, "nominal", "a_y_rise_ns", 0.4612)]
    bench.write_rows(tmp_path / "level_up.csv", rows)
    assert bench.read_rows(tmp_path / "level_up.csv") == rows


@pytest.mark.parametrize("text, message", [
    (None, "run `python -m bridgepads.bench` first"),
    ("bench;corner\n", "header"),
    ("bench,corner,variant,figure,value\n", "no rows"),
    ("bench,corner,variant,figure,value\nlevel_up,x,nominal,a_y_rise_ns\n", "4 fields"),
    ("bench,corner,variant,figure,value\nlevel_up,x,nominal,a_y_rise_ns,fast\n", "no number"),
])
def test_missing_or_garbled_rows_fail(tmp_path, text, message):
    path = tmp_path / "level_up.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_rows(path)


def test_unknown_bench_fails(capsys):
    assert bench.main(["nothing"]) == 1
    assert "unknown bench nothing" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert bench.main(["level_up", "--corner", "nokit_1p20V_3p30V_25C"]) == 1
    assert "unknown corner nokit_1p20V_3p30V_25C" in capsys.readouterr().err


def test_named_corners_keep_their_order():
    every = corners.load()
    names = [every[3].name, every[0].name]
    assert [corner.name for corner in corners.choose(every, names)] == names
    assert corners.choose(every, None) == every
