import pytest

from bridgepads import ROOT, bench, corners, liberty, spice

from conftest import CASES

TYPICAL = "typ_1p20V_3p30V_25C"
SWITCHING = bench.BENCHES["level_down"]
NETLIST = CASES / "level_down" / "bp_level_down_extracted.spice"
LIBRARY = ROOT / "lib" / f"bridgepads_{TYPICAL}.lib"
# 10 to 90 % of the bench's linear 0.3125 ns edge on a
BENCH_TRANSITION_NS = 0.25
TOLERANCE = 0.05


def interpolate(transitions, loads, values, transition, load):
    """Bilinear in the table, and a failure outside it."""
    def bracket(axis, point, name):
        if not axis[0] <= point <= axis[-1]:
            raise ValueError(f"{name} {point:g} lies outside {axis[0]:g} to {axis[-1]:g}")
        for k in range(len(axis) - 1):
            if point <= axis[k + 1]:
                return k, (point - axis[k]) / (axis[k + 1] - axis[k])
        return len(axis) - 2, 1.0

    i, u = bracket(transitions, transition, "transition")
    j, v = bracket(loads, load, "load")
    low = values[i][j] * (1 - v) + values[i][j + 1] * v
    high = values[i + 1][j] * (1 - v) + values[i + 1][j + 1] * v
    return low * (1 - u) + high * u


def delay_problems(figures, library, path, transition, load_pf):
    """Bench rise and fall delays against the Liberty arc a to y, each within TOLERANCE."""
    arc = liberty.find_timing(library, path, "bp_level_down", "a", "y")
    problems = []
    for edge, table_name in (("rise", "cell_rise"), ("fall", "cell_fall")):
        expected = interpolate(*liberty.table(path, arc, table_name), transition, load_pf)
        measured = figures[f"{edge}_ns"]
        if abs(measured - expected) > TOLERANCE * abs(expected):
            problems.append(f"{edge}: bench {measured:.4f} ns, Liberty {expected:.4f} ns")
    return problems


# the helpers

def table_library(tmp_path, rise, fall):
    text = (CASES / "level_down" / "arc.lib").read_text()
    path = tmp_path / "arc.lib"
    path.write_text(text.replace("RISE", rise).replace("FALL", fall))
    return liberty.read(path), path


def test_interpolation_on_and_between_points():
    transitions, loads, values = (0.0, 1.0), (0.0, 2.0), ((1.0, 3.0), (2.0, 6.0))
    assert interpolate(transitions, loads, values, 0.0, 2.0) == 3.0
    assert interpolate(transitions, loads, values, 0.5, 1.0) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="outside"):
        interpolate(transitions, loads, values, 1.5, 1.0)


@pytest.mark.parametrize("rise, fall, failing", [
    (0.2, 0.5, []),
    (0.2098, 0.5, []),
    (0.2102, 0.5, ["rise"]),
    (0.2, 0.4752, []),
    (0.2, 0.4748, ["fall"]),
    (0.4, 0.5, ["rise"]),
    (0.2, 0.25, ["fall"]),
    (0.5, 0.2, ["rise", "fall"]),
])
def test_delay_limits(tmp_path, rise, fall, failing):
    library, path = table_library(tmp_path, "0.2", "0.5")
    problems = delay_problems({"rise_ns": rise, "fall_ns": fall}, library, path, 0.25, 0.005)
    assert [problem.split(":")[0] for problem in problems] == failing


def test_missing_arc_fails(tmp_path):
    library, path = table_library(tmp_path, "0.2", "0.5")
    text = path.read_text().replace('related_pin : "a"', 'related_pin : "b"')
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="no arc from a to y"):
        delay_problems({"rise_ns": 0.2, "fall_ns": 0.5}, liberty.read(path), path, 0.25, 0.005)


def test_garbled_table_fails(tmp_path):
    library, path = table_library(tmp_path, "0.2", "zero")
    with pytest.raises(liberty.LibertyError):
        delay_problems({"rise_ns": 0.2, "fall_ns": 0.5}, library, path, 0.25, 0.005)


# the bench against the committed Liberty and a hand calculation

@pytest.fixture(scope="module")
def typical_figures(tmp_path_factory):
    corner = corners.find(TYPICAL)
    rows, problems = bench.run_bench(SWITCHING, [corner], NETLIST, tmp_path_factory.mktemp("bench"), 1)
    assert problems == []
    return {row[3]: row[4] for row in rows}


def test_bench_delays_match_liberty(typical_figures):
    library = liberty.read(LIBRARY)
    load_pf = typical_figures["load_ff"] / 1000
    assert delay_problems(typical_figures, library, LIBRARY, BENCH_TRANSITION_NS, load_pf) == []


def test_load_against_the_gate_oxide(typical_figures):
    # The whole charge of the rising edge against the LV gate oxide of the kit's models (toxo,
    # sg13g2_moslv_parm.lib) over both load gates, and the wire. load_ff stops at 50 % of vdd, where
    # the gates have not yet inverted, and comes out lower.
    gate_um2 = (1.45 + 1.46) * 0.13
    hand = 3.9 * 8.854e-12 / 2.2404e-9 * gate_um2 * 1e-12 * 1e15 + 0.1
    assert typical_figures["gate_ff"] == pytest.approx(hand, rel=0.25)
    assert typical_figures["load_ff"] < typical_figures["gate_ff"]


# the LV stress figure against the extremes of a_n in a separate run

STRESS_CORNER = "fs_1p32V_3p60V_m40C"


def extremes_deck(corner):
    return spice.header(corner) + f""".include {NETLIST}
xs a y vddio vdd vss bp_level_down
vvss vss 0 0
vvdd vdd 0 {{vdd}}
vvddio vddio 0 {{vddio}}
va a 0 pwl(0 0 2n 0 2.3125n {{vddio}} 12n {{vddio}} 12.3125n 0)
cload y 0 6f
.tran 1p 22n 0 2p
.meas tran high max v(xs.a_n)
.meas tran low min v(xs.a_n)
.end
"""


def test_lv_stress_against_the_node_extremes(tmp_path):
    corner = corners.find(STRESS_CORNER)
    rows, _ = bench.run_bench(SWITCHING, [corner], NETLIST, tmp_path / "bench", 1)
    stress = {row[3]: row[4] for row in rows}["lv_stress_v"]

    # a_n overshoots vdd on the rising edge of a and undershoots vss on the falling one; with y
    # resting at the opposite rail, the larger excursion sets the stress across an LV gate
    found = spice.figures(spice.run(extremes_deck(corner), tmp_path / "extremes"))
    assert found["high"] > corner.vdd
    assert found["low"] < 0
    expected = max(found["high"], corner.vdd - found["low"])
    assert stress == pytest.approx(expected, abs=0.01)
