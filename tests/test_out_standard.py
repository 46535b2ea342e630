import re
import subprocess
import tomllib

import numpy
import pytest

from bridgepads import ROOT, compare, corners, raw, spice, stress
from conftest import crossings

TYPICAL = "typ_1p20V_3p30V_25C"
DECK = ROOT / "benches/out_standard.sp"
PAD = ROOT / "cells/bp_pad_out_standard/bp_pad_out_standard.spice"
SCHEMATICS = [PAD] + [ROOT / f"cells/{cell}/{cell}.spice" for cell in ("bp_level_up", "bp_nonoverlap")]
LIMITS = ROOT / "signoff/bridgepads.limits.toml"


def switching_and_hiz(text):
    """The deck up to the power-up runs, which these tests leave out to save time."""
    return compare.compared_runs(text, compare.COMPARISONS["bp_pad_out_standard"])


def compose(body, corner, cload):
    """As signoff builds it: title, the corner's models and parameters, the cells, then the deck."""
    includes = "".join(f".include {path}\n" for path in SCHEMATICS)
    return compare.compose(body, spice.header(corner), cload, includes)


def device_size(name):
    """w, l and ng of one device line of the pad's schematic."""
    lines = [line for line in PAD.read_text().splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} in {PAD.name}"
    return " ".join(word for word in lines[0].split() if "=" in word and word.split("=")[0] in ("w", "l", "ng"))


def first(found, edge):
    return next(time for time, kind in found if kind == edge)


# the deck against the lock

def test_deck_prints_every_locked_figure():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    wanted = {row["figure"].split(".", 1)[1] for row in rows if row.get("figure", "").startswith("out_standard.")}
    printed = set(re.findall(r"(?m)^print (\w+)$", DECK.read_text()))
    from_post = {f"{kind}_stress_v" for kind in stress.KINDS}
    assert wanted == printed | from_post


# a second measurement at the typical corner, on the schematic

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("out_standard")
    corner = corners.find(TYPICAL)
    body = switching_and_hiz(DECK.read_text()).replace(
        "write functional.raw\n", "write functional.raw\nwrdata gates.txt v(xdut.pg) v(xdut.ng)\n")
    log = spice.run(compose(body, corner, "30p"), folder, "out_standard")
    return corner, folder, spice.figures(log)


def test_dead_times_against_the_gate_waveforms(typical_run):
    corner, folder, found = typical_run
    table = [[float(field) for field in line.split()] for line in (folder / "gates.txt").read_text().splitlines()]
    # wrdata writes the scale before each vector: time, pg, time, ng
    pg = crossings(table, 1, corner.vddio / 2)
    ng = crossings(table, 3, corner.vddio / 2)
    # the output falls first (pg rises, then ng) and rises 100 ns later (ng falls, then pg)
    falling = (first(ng, "rise") - first(pg, "rise")) * 1e9
    rising = (first(pg, "fall") - first(ng, "fall")) * 1e9
    assert found["tnov_f_ns"] == pytest.approx(falling, abs=0.005)
    assert found["tnov_r_ns"] == pytest.approx(rising, abs=0.005)
    assert falling > 0.2 and rising > 0.2


def lone_devices(corner, folder, body):
    text = f"* lone output devices\n{spice.header(corner)}{body}\n.end\n"
    spice.run(text, folder, "lone")


def test_vol_against_the_lone_output_nmos(typical_run, tmp_path):
    corner, _, found = typical_run
    body = f"""xn d g 0 0 sg13_hv_nmos {device_size("XN_OUT")}
vg g 0 {{vddio}}
vd d 0 0
.control
dc vd 0 0.4 1m
wrdata nmos.txt i(vd)
.endc"""
    lone_devices(corner, tmp_path, body)
    volts, amps = numpy.loadtxt(tmp_path / "nmos.txt").T
    # the source vd takes the drain current, so it reads negative
    hand = numpy.interp(3e-3, -amps, volts)
    assert found["vol_3ma_v"] == pytest.approx(hand, rel=0.03)


def test_hiz_leakage_against_the_lone_output_pair_and_protection(typical_run, tmp_path):
    corner, _, found = typical_run
    body = f"""xp pad vddio vddio vddio sg13_hv_pmos {device_size("XP_OUT")}
xn pad 0 0 0 sg13_hv_nmos {device_size("XN_OUT")}
xesd pad 0 0 0 sg13_hv_nmos {device_size("XN_ESD")}
xdp pad vddio dpantenna {device_size("XD_P")}
* the deck's own convergence options, which move the leakage a little
.option rshunt=1e12 gmin=1e-11
vvddio vddio 0 {{vddio}}
vpad pad 0 0
.control
op
print i(vpad)
alter vpad dc={corner.vddio:g}
op
print i(vpad)
.endc"""
    text = f"* lone output devices\n{spice.header(corner)}{body}\n.end\n"
    log = spice.run(text, tmp_path, "lone")
    held = [abs(float(value)) for value in re.findall(r"(?m)^i\(vpad\) = (\S+)", log)]
    assert len(held) == 2

    # The deck holds the pad at vss until 60 ns and at vddio from 65 ns, and c2p switches at 30 ns and
    # 130 ns. Just before each edge the pad current is the steady leakage of that level.
    _, folder, found = typical_run
    vectors = raw.read(folder / "hiz.raw")
    time, pad = vectors["time"], numpy.abs(vectors["i(vpad)"])
    steady = [numpy.interp(25e-9, time, pad), numpy.interp(125e-9, time, pad)]
    assert steady[0] == pytest.approx(held[0], rel=0.1)
    assert steady[1] == pytest.approx(held[1], rel=0.1)
    # the row's figure also holds the small kick of each c2p edge, so it may only sit above
    assert max(steady) * 1e6 <= found["hiz_leak_ua"] <= 3 * max(steady) * 1e6


# a timed edge that never comes

def test_missed_edge_voids_the_run_in_signoff(tmp_path):
    # c2p_en held low: the pad never switches, so every edge of the switching run is missing
    broken = switching_and_hiz(DECK.read_text()).replace("vc2p_en c2p_en 0 {vdd*en_on}", "vc2p_en c2p_en 0 0")
    assert broken.count("vc2p_en c2p_en 0 0") == 1
    deck = tmp_path / "broken.sp"
    deck.write_text(broken)
    config = tmp_path / "broken.toml"
    config.write_text(f"""name = "broken_out_standard"
include = "signoff/bridgepads.limits.toml"

[library]
cells = ["bp_pad_out_standard", "bp_level_up", "bp_nonoverlap"]
schematic = "cells/{{cell}}/{{cell}}.spice"
row = false

[[bench]]
name = "out_standard"
deck = "{deck}"
cell = "bp_pad_out_standard"
""")
    done = subprocess.run(
        ["signoff", "sim", str(config), "out_standard", "--schematic", "--corner", TYPICAL,
         "--at", "cload=30p", "--out", str(tmp_path / "signoff")],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "found nothing, and other figures rest on it" in done.stdout
    assert "row standard_tnov_r, not measured" in done.stdout
    assert "row standard_tnov_r, met" not in done.stdout
