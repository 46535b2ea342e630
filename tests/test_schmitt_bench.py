"""The schmitt bench against a DC sweep, and the sizing sweep's choices."""
from dataclasses import replace

import pytest

from bridgepads import ROOT, corners, spice

from conftest import load_case

SCHEMATIC = ROOT / "cells/bp_schmitt/bp_schmitt.spice"
BENCH = ROOT / "benches/schmitt.sp"
CORNER = "typ_1p20V_1p60V_25C"
TOLERANCE_PCT = 1.0
FIGURES = ("vt_rise_pct", "vt_fall_pct", "hysteresis_pct")


sizing = load_case(ROOT / "scripts/size_schmitt.py")


def deck(corner, body):
    title, rest = body.split("\n", 1)
    return f"{title}\n{spice.header(corner)}.include {SCHEMATIC}\n{rest}"


def bench_figures(corner, folder):
    found = spice.figures(spice.run(deck(corner, BENCH.read_text()), folder, "schmitt"))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SpiceError(f"the bench printed no {', '.join(missing)}")
    return found


def crossing(sweep, level, rising):
    """Input voltage where the output first passes level, between the two samples around it."""
    for (a0, y0), (a1, y1) in zip(sweep, sweep[1:]):
        if (y0 < level <= y1) if rising else (y0 > level >= y1):
            return a0 + (a1 - a0) * (level - y0) / (y1 - y0)
    raise ValueError(f"the output never {'rises' if rising else 'falls'} through {level:g} V")


def read_sweep(path):
    # wrdata writes the scale before each vector: a, v(a), a, v(y)
    rows = []
    for line in path.read_text().splitlines():
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path.name}: unreadable line: {line}") from None
        if len(fields) != 4:
            raise ValueError(f"{path.name}: expected 4 columns: {line}")
        rows.append((fields[1], fields[3]))
    if len(rows) < 2:
        raise ValueError(f"{path.name}: no sweep data")
    return rows


def dc_thresholds(corner, folder):
    step = 1e-3
    # Each sweep starts at a rail, where the latch has one state only, and every DC point starts from the
    # one before, so the up sweep holds the low state until its fold and the down sweep the high state.
    body = f"""* bp_schmitt thresholds from DC sweeps up and down
xdut a y vddio vdd vss bp_schmitt
vvss vss 0 0
vvdd vdd 0 {{vdd}}
vvddio vddio 0 {{vddio}}
va a 0 0
.control
dc va 0 {corner.vddio:g} {step:g}
wrdata up.txt v(a) v(y)
dc va {corner.vddio:g} 0 {-step:g}
wrdata down.txt v(a) v(y)
.endc
.end
"""
    spice.run(deck(corner, body), folder, "dc")
    level = corner.vdd / 2
    rise = crossing(read_sweep(folder / "up.txt"), level, rising=True)
    fall = crossing(read_sweep(folder / "down.txt"), level, rising=False)
    return 100 * rise / corner.vddio, 100 * fall / corner.vddio


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    corner = corners.find(CORNER)
    folder = tmp_path_factory.mktemp("schmitt")
    bench = bench_figures(corner, folder / "bench")
    return bench, dc_thresholds(corner, folder / "dc")


# bench against the DC sweep

def test_bench_agrees_with_dc_sweep(thresholds):
    bench, (dc_rise, dc_fall) = thresholds
    assert abs(bench["vt_rise_pct"] - dc_rise) <= TOLERANCE_PCT
    assert abs(bench["vt_fall_pct"] - dc_fall) <= TOLERANCE_PCT
    assert bench["hysteresis_pct"] == pytest.approx(bench["vt_rise_pct"] - bench["vt_fall_pct"], abs=1e-3)


def test_rising_threshold_above_falling(thresholds):
    bench, (dc_rise, dc_fall) = thresholds
    assert bench["vt_rise_pct"] > bench["vt_fall_pct"]
    assert dc_rise > dc_fall


def test_swapped_edges_exceed_tolerance(thresholds):
    bench, (dc_rise, dc_fall) = thresholds
    assert abs(bench["vt_rise_pct"] - dc_fall) > TOLERANCE_PCT
    assert abs(bench["vt_fall_pct"] - dc_rise) > TOLERANCE_PCT


def test_bench_without_vdd_fails(tmp_path):
    corner = replace(corners.find(CORNER), vdd=0)
    with pytest.raises(spice.SpiceError):
        bench_figures(corner, tmp_path)


# crossing search

def test_crossing_interpolates_both_edges():
    sweep = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.2), (3.0, 1.2)]
    assert crossing(sweep, 0.6, rising=True) == pytest.approx(1.5)
    assert crossing(sweep[::-1], 0.6, rising=False) == pytest.approx(1.5)


def test_crossing_missing_fails():
    with pytest.raises(ValueError):
        crossing([(0.0, 0.0), (1.0, 0.5)], 0.6, rising=True)
    with pytest.raises(ValueError):
        crossing([(0.0, 1.2), (1.0, 0.0)], 0.6, rising=True)


def test_garbled_or_empty_sweep_file_fails(tmp_path):
    path = tmp_path / "up.txt"
    for text in ("0 0 0 0\n1 1 1 1.2\nno data here\n", "0 0 0\n1 1 1\n", ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            read_sweep(path)


# sizing sweep choices

def test_worst_in_both_orders():
    rows = [("a", 60.0, 40.0, 20.0), ("b", 61.0, 35.0, 26.0)]
    for order in (rows, rows[::-1]):
        assert sizing.worst(order) == ((61.0, "b"), (35.0, "b"), (20.0, "a"))


def test_aims_just_past_each_limit():
    good = ((sizing.RISE_AIM, "x"), (sizing.FALL_AIM, "x"), (sizing.HYSTERESIS_AIM, "x"))
    assert sizing.meets_aims(good)
    assert not sizing.meets_aims(((sizing.RISE_AIM + 0.01, "x"), good[1], good[2]))
    assert not sizing.meets_aims((good[0], (sizing.FALL_AIM - 0.01, "x"), good[2]))
    assert not sizing.meets_aims((good[0], good[1], (sizing.HYSTERESIS_AIM - 0.01, "x")))


def test_pick_takes_highest_falling_threshold_in_both_orders():
    low = ((60.0, "x"), (34.0, "x"), (7.0, "x"))
    high = ((62.0, "x"), (36.0, "x"), (7.0, "x"))
    missed = ((66.0, "x"), (40.0, "x"), (7.0, "x"))
    assert sizing.pick({"low": low, "high": high, "missed": missed}) == "high"
    assert sizing.pick({"missed": missed, "high": high, "low": low}) == "high"
    assert sizing.pick({"missed": missed}) is None


def test_schematic_sizes_read_and_garbled_line_fails():
    text = SCHEMATIC.read_text()
    assert len(sizing.committed_sizing(text)) == len(sizing.DEVICES)
    garbled = text.replace("XN_FEEDBACK n1 n2 vss vss sg13_hv_nmos w=", "XN_FEEDBACK n1 n2 vss vss sg13_hv_nmos wx=")
    with pytest.raises(sizing.SizingError):
        sizing.committed_sizing(garbled)
    with pytest.raises(sizing.SizingError):
        sizing.committed_sizing(text.replace("XP_INPUT", "XP_IN"))
