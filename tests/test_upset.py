import pytest

from bridgepads import ROOT, upset
from bridgepads.ports import Port, check

from conftest import CASES

LONE = CASES / "upset" / "lone.spice"
SUPPLIES = {"vdd": 1.2}
# the unity-gain buffers switch at half of vdd
SWITCH_V = 0.6


def outputs(*names):
    return check(tuple(Port(name, "output", "vdd", "core") for name in names)
                 + (Port("vdd", "power"), Port("vss", "ground")), "test cell")


def run(cell, tmp_path, names=("y1", "y2")):
    searches, skipped = upset.study(cell, outputs(*names), LONE, "", SUPPLIES, tmp_path, steps=12)
    return {(search.node, search.polarity): search for search in searches}, skipped


# netlists

def test_bulk_only_net_is_skipped_and_continuations_join():
    subckt = upset.read_subckt(CASES / "upset" / "parse.spice", "inverter")
    assert [part.nodes for part in subckt.elements[:2]] == [("y", "a", "vdd", "well"), ("y", "a", "mid", "vss")]
    assert upset.internal_nets(subckt) == (["mid"], {"stub": "only capacitors", "well": "only device bulks"})


@pytest.mark.parametrize("cell, message", [
    ("unknown", "element Q1 is of a kind"),
    ("unterminated", "has no .ends"),
    ("absent", "has no .subckt absent"),
])
def test_bad_subckt_fails(cell, message):
    with pytest.raises(upset.UpsetError, match=message):
        upset.read_subckt(CASES / "upset" / "parse.spice", cell)


# states and polarities

@pytest.mark.parametrize("rest, expected", [
    (0.0, ["positive"]),
    (0.159, ["positive"]),
    (0.161, ["positive", "negative"]),
    (1.439, ["positive", "negative"]),
    (1.441, ["negative"]),
])
def test_polarity_follows_the_rest_voltage(rest, expected):
    assert upset.polarities(rest, 1.6) == expected


@pytest.mark.parametrize("collects, expected", [
    (("negative",), ["negative"]),
    (("positive",), ["positive"]),
])
def test_a_strike_gives_only_the_charge_that_the_diffusion_collects(collects, expected):
    # a node at mid-rail would take both, but n+ collects only electrons and p+ only holes
    assert upset.polarities(0.6, 1.2, collects) == expected


def test_diffusion_kinds_come_from_the_mos_terminals():
    subckt = upset.read_subckt(CASES / "upset" / "parse.spice", "inverter")
    assert upset.diffusions_of("mid", subckt) == frozenset("n")
    assert upset.diffusions_of("y", subckt) == frozenset("np")
    assert upset.Node("mid", "upset_1", 1.2, frozenset("n")).collects == ("negative",)
    assert upset.Node("y", "upset_2", 1.2, frozenset()).collects == ("positive", "negative")


def test_illegal_state_is_left_out():
    inputs = [Port("p", "input", "vddio", "core"), Port("n", "input", "vddio", "core")]
    assert upset.states(inputs, ({"p": 0, "n": 1},)) == [{"p": 0, "n": 0}, {"p": 1, "n": 0}, {"p": 1, "n": 1}]
    with pytest.raises(upset.UpsetError, match="names q"):
        upset.states(inputs, ({"q": 1},))
    assert upset.illegal_states("bp_nonoverlap") == ({"p": 0, "n": 1},)


@pytest.mark.parametrize("log, message", [
    ("upset_rest upset_1 0\nupset_rest y1 0\nupset_search upset_1 positive 1e-15 x 1 1 1 11", "unreadable line"),
    ("upset_rest y1 0", "no rest voltage of upset_1"),
    ("upset_rest upset_1 0\nupset_rest y1 0.6", "output y1 rests at 0.6 V"),
    ("upset_rest upset_1 0\nupset_rest y1 0", "needs positive charge, and ngspice ran none"),
])
def test_garbled_log_fails(log, message):
    node = upset.Node("s1", "upset_1", 1.2)
    with pytest.raises(upset.UpsetError, match=message):
        upset.read_log(log, [node], {"y1": 1.2}, {})


# searches on lone capacitors, where the critical charge is C times the switching voltage

def test_lone_capacitors_against_hand_values(tmp_path):
    found, _ = run("pair", tmp_path)
    for node, farads in (("s1", 10e-15), ("s2", 20e-15)):
        search = found[node, "positive"]
        assert search.qcrit == pytest.approx(farads * SWITCH_V, rel=0.02)
        assert search.resolution < 1.012 and search.steps <= upset.STEPS


@pytest.mark.parametrize("cell, node", [("pair", "s1"), ("pair_swapped", "s2")])
def test_least_in_both_orders(cell, node, tmp_path):
    found, _ = run(cell, tmp_path)
    worst = upset.least(list(found.values()))
    assert worst.node == node and worst.qcrit == pytest.approx(6e-15, rel=0.02)


def test_polarity_rule_in_ngspice(tmp_path):
    found, _ = run("polarity", tmp_path)
    assert sorted(found) == [("s_high", "negative"), ("s_low", "positive"),
                             ("s_mid", "negative"), ("s_mid", "positive")]
    assert found["s_high", "negative"].qcrit == pytest.approx(10e-15 * (1.2 - SWITCH_V), rel=0.02)


def test_quiet_nodes_are_above_the_range_and_not_the_least(tmp_path):
    found, _ = run("quiet", tmp_path, ("y1",))
    big, small = found["s_big", "positive"], found["s_small", "positive"]
    assert not big.upset and big.window is None and big.steps == 1 and big.charge_text == "above 10 pC"
    # the node passes the window at 10 V beyond vdd
    assert not small.upset and small.window == pytest.approx(10e-15 * 11.2, rel=0.02)
    assert upset.least(list(found.values())).node == "s1"

    upset.write_table(tmp_path / "table.csv", list(found.values()))
    rows = (tmp_path / "table.csv").read_text().splitlines()
    assert rows[0] == ",".join(upset.COLUMNS)
    assert any(row.startswith("s_big,-,positive,0,above 10 pC,1,-") for row in rows)


def test_window_below_the_least_is_noted(tmp_path):
    found, _ = run("short", tmp_path, ("y1",))
    searches = list(found.values())
    assert upset.least(searches).node == "s1"
    [short] = upset.below_least(searches)
    assert short.node == "s_small" and short.window == pytest.approx(5e-15 * 11.2, rel=0.02)
    assert any(line.startswith("upset: note that s_small (-, positive charge) left the window")
               for line in upset.summary("short", searches, {}))


def test_no_upset_at_all_fails(tmp_path):
    found, _ = run("deaf", tmp_path, ("y1",))
    with pytest.raises(upset.UpsetError, match="no node upsets"):
        upset.least(list(found.values()))


# the command

@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "no netlist"),
    ("other.spice", "has no .subckt bp_schmitt"),
    ("broken_schmitt.spice", "ngspice failed"),
])
def test_command_fails_clearly(netlist, message, tmp_path, capsys):
    code = upset.main(["bp_schmitt", "--netlist", str(CASES / "upset" / netlist),
                       "--corner", "typ_1p20V_1p60V_25C", "--work", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1 and message in captured.err and "qcrit_min_fc" not in captured.out


def test_command_under_signoff_needs_every_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/bp_schmitt/bp_schmitt.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_VDDIO", raising=False)
    assert upset.main(["bp_schmitt"]) == 1
    assert "no voltage for supply vddio" in capsys.readouterr().err
