import re

import numpy
import pytest

from bridgepads import raw, spice, stress

from conftest import CASES

STRESS = CASES / "stress"
DECK = STRESS / "deck.sp"
TIME = [0.0, 1e-9, 2e-9]


def devices(netlist="cell.spice"):
    instance, nodes = stress.instance_line(DECK.read_text(), "top")
    return stress.transistors((STRESS / netlist).read_text(), "top", instance, nodes)


def vectors(**levels):
    """A three-point run: every net at 0 V, except the given ones, which hold their level at 1 ns."""
    nets = {"in": 0.0, "out": 0.0, "vddio": 0.0, "vss": 0.0, "xdut.mid": 0.0}
    nets.update({name.replace("__", "."): value for name, value in levels.items()})
    found = {"time": TIME}
    found.update({f"v({net})": [0.0, value, 0.0] for net, value in nets.items()})
    return found


def worst(runs):
    return stress.worst_over_runs(devices(), {name: {key: numpy.asarray(value) for key, value in found.items()}
                                              for name, found in runs.items()})


# netlist

def test_nets_follow_the_hierarchy():
    found = {device.name: device for device in devices()}
    assert set(found) == {"xdut.xlv", "xdut.xi.xp", "xdut.xi.xn"}
    assert found["xdut.xlv"] == stress.Transistor("xdut.xlv", "lv", "xdut.mid", "in", "vss")
    assert found["xdut.xi.xp"] == stress.Transistor("xdut.xi.xp", "hv", "out", "xdut.mid", "vddio")
    assert found["xdut.xi.xn"].source == "vss"


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt top"),
    (".subckt top in out vddio vdd vss\nX1 a b c d sg13_hv_nmos\n", "has no .ends"),
    (".subckt top in out vddio vdd vss\nX1 a b c sg13_hv_nmos\n.ends\n", "with 3 nodes"),
    (".subckt top in out vddio vss\n.ends\n", "4 ports, the instance gives 5"),
    ("+ w=1u\n", "continuation line"),
])
def test_garbled_netlist_fails(text, message):
    instance, nodes = stress.instance_line(DECK.read_text(), "top")
    with pytest.raises(stress.StressError, match=message):
        stress.transistors(text, "top", instance, nodes)


def test_unknown_kit_device_fails():
    with pytest.raises(stress.StressError, match="sg13_hv_svaricap is no transistor"):
        devices("varicap.spice")


def test_deck_must_hold_the_cell_once():
    with pytest.raises(stress.StressError, match="instantiates top 2 times"):
        stress.instance_line("* deck\nxa a b c d e top\nxb a b c d e top\n", "top")
    with pytest.raises(stress.StressError, match="instantiates top 0 times"):
        stress.instance_line("* deck\nr1 a b 1k\n", "top")


# worst device

@pytest.mark.parametrize("levels, across, volts", [
    ({"in": 1.0, "xdut__mid": 0.3}, "vgs", 1.0),
    ({"in": 0.1, "xdut__mid": 1.5, "vss": 0.4}, "vgd", 1.4),
    ({"in": 0.5, "xdut__mid": 1.2}, "vds", 1.2),
])
def test_each_of_vgs_vgd_vds_can_win(levels, across, volts):
    found = worst({"run.raw": vectors(**levels)})["lv"]
    assert (found.transistor, found.across, found.time) == ("xdut.xlv", across, 1e-9)
    assert found.volts == pytest.approx(volts)


@pytest.mark.parametrize("levels, transistor, volts", [
    # xp: d out, g mid, s vddio; xn: d out, g mid, s vss
    ({"vddio": 3.0, "out": 0.5, "xdut__mid": 0.2}, "xdut.xi.xp", 2.8),
    ({"vddio": 1.0, "out": 3.2, "xdut__mid": 0.9}, "xdut.xi.xn", 3.2),
])
def test_the_larger_device_wins_in_either_order(levels, transistor, volts):
    found = worst({"run.raw": vectors(**levels)})["hv"]
    assert (found.transistor, found.volts) == (transistor, pytest.approx(volts))


@pytest.mark.parametrize("first, second, winner", [(2.0, 3.0, "b.raw"), (3.0, 2.0, "a.raw")])
def test_the_larger_run_wins_in_either_order(first, second, winner):
    found = worst({"a.raw": vectors(out=first), "b.raw": vectors(out=second)})["hv"]
    assert found.run == winner
    assert found.volts == pytest.approx(max(first, second))


def test_net_missing_from_the_run_fails():
    run = vectors()
    del run["v(xdut.mid)"]
    with pytest.raises(stress.StressError, match=r"run.raw: no vector v\(xdut.mid\)"):
        worst({"run.raw": run})


def test_cell_without_lv_transistors_fails():
    hv_only = [device for device in devices() if device.kind == "hv"]
    with pytest.raises(stress.StressError, match="no lv transistor"):
        stress.worst_over_runs(hv_only, {"run.raw": vectors()})


# raw files

def write_runs(folder, count=2):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((STRESS / "cell.spice").read_text())
    for number in range(count):
        raw.write(folder / f"run{number}.raw", vectors(out=1.0 + number, vddio=0.3, xdut__mid=0.4, **{"in": 0.5}))


def test_command_prints_both_figures(tmp_path, capsys):
    write_runs(tmp_path)
    assert stress.main(["top", "--deck", str(DECK), "--runs", "2", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["lv_stress_v = 0.5", "hv_stress_v = 2"]
    assert lines[3] == "hv worst: vds of xdut.xi.xn in run1.raw at 1e-09 s"
    assert spice.figures("\n".join(lines)) == {"lv_stress_v": 0.5, "hv_stress_v": 2.0}


@pytest.mark.parametrize("damage, message", [
    ("missing run", "1 raw files, the deck writes 2"),
    ("missing netlist", "no .*cells.spice"),
    ("truncated", "bytes of data, expected"),
    ("not raw", "no 'Binary:' line"),
    ("complex", "only real plots"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, damage, message):
    write_runs(tmp_path)
    run = tmp_path / "run1.raw"
    if damage == "missing run":
        run.unlink()
    elif damage == "missing netlist":
        (tmp_path / "cells.spice").unlink()
    elif damage == "truncated":
        run.write_bytes(run.read_bytes()[:-8])
    elif damage == "not raw":
        run.write_text("Title: *\nValues:\n0 0\n")
    elif damage == "complex":
        run.write_bytes(run.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    assert stress.main(["top", "--deck", str(DECK), "--runs", "2", "--folder", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main(["top", "--deck", str(DECK), "--runs", "1"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_reads_what_ngspice_writes(tmp_path):
    deck = """* raw file of a ramp into an RC
va a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n 0 10p
write ramp.raw
.endc
.end
"""
    spice.run(deck, tmp_path, "ramp")
    found = raw.read(tmp_path / "ramp.raw")
    assert set(found) == {"time", "v(a)", "v(b)", "i(va)"}
    assert found["time"][-1] == pytest.approx(2e-9)
    assert found["v(a)"][-1] == pytest.approx(1.0)
    # one time constant after a ramp as long as the time constant, the capacitor is at 1 - (1 - 1/e)/e
    hand = 1 - (1 - numpy.exp(-1)) * numpy.exp(-1)
    assert found["v(b)"][-1] == pytest.approx(hand, abs=0.01)
