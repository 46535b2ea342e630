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


def runs_between(text, first, last):
    """The deck's netlist with only the runs from the label first to the label last; each such group
    of runs sets every parameter that it depends on."""
    netlist, marker, control = text.partition("\n.control\n")
    assert control.count(first) == 1 and control.count(last) == 1
    return netlist + marker + control[control.index(first):control.index(last)] + compare.CLOSING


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


# the turn-on delays by the paper's definitions, from the switching run's raw file

# c2p falls at 30 ns and rises at 130 ns
FALLING = (25e-9, 125e-9)
RISING = (125e-9, 225e-9)
TURN_ON = ("td_nmos_ns", "td_pmos_ns")
TURN_ON_FAULTS = ["td_from_c2p", "td_swapped", "td_doubled"]


def switching_run(folder, cload, deck=DECK):
    """The deck's switching run alone at the typical corner, on the schematic."""
    text = deck.read_text()
    body = text[:text.index("* hi-Z run")] + compare.CLOSING
    log = spice.run(compose(body, corners.find(TYPICAL), cload), folder, "out_standard")
    return spice.figures(log)


def crossing(vectors, name, level, edge, window):
    """First time inside window at which a vector crosses level on the given edge."""
    rows = numpy.column_stack([vectors["time"], vectors[name]])
    found = [(time, kind) for time, kind in crossings(rows, 1, level) if window[0] <= time <= window[1]]
    if edge not in {kind for _, kind in found}:
        raise AssertionError(f"{name} never crosses {level:g} V on a {edge} between {window[0]:g} and {window[1]:g} s")
    return first(found, edge)


def turn_on_delays(path, vddio):
    """Gate at 50 % of vddio to the pad at 50 % of vddio: N_G rising for td_nmos, P_G falling for td_pmos."""
    vectors = raw.read(path)
    half = vddio / 2
    nmos = crossing(vectors, "v(pad)", half, "fall", FALLING) - crossing(vectors, "v(xdut.ng)", half, "rise", FALLING)
    pmos = crossing(vectors, "v(pad)", half, "rise", RISING) - crossing(vectors, "v(xdut.pg)", half, "fall", RISING)
    return {"td_nmos_ns": 1e9 * nmos, "td_pmos_ns": 1e9 * pmos}


def turn_on_misses(printed, read):
    """The turn-on figures that the deck printed more than 5 % away from the waveforms' own."""
    return [name for name in TURN_ON if abs(printed[name] - read[name]) > 0.05 * abs(read[name])]


@pytest.fixture(scope="module")
def turn_on_runs(tmp_path_factory):
    runs = {}
    for cload in ("30p", "50p"):
        folder = tmp_path_factory.mktemp(f"turn_on_{cload}")
        runs[cload] = folder, switching_run(folder, cload)
    return runs


@pytest.mark.parametrize("cload", ["30p", "50p"])
def test_turn_on_delays_against_the_waveforms(turn_on_runs, cload):
    folder, printed = turn_on_runs[cload]
    read = turn_on_delays(folder / "functional.raw", corners.find(TYPICAL).vddio)
    assert turn_on_misses(printed, read) == []
    # each turn-on delay is a part of its pad delay
    assert 0 < read["td_nmos_ns"] < printed["tphl_ns"]
    assert 0 < read["td_pmos_ns"] < printed["tplh_ns"]


@pytest.mark.parametrize("fault", TURN_ON_FAULTS)
def test_planted_turn_on_faults_are_seen(tmp_path, fault):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    (copy / "benches/out_standard.sp").write_text(DECK.read_text())
    patch = ROOT / f"tests/faults/{fault}.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    printed = switching_run(tmp_path / "run", "30p", copy / "benches/out_standard.sp")
    read = turn_on_delays(tmp_path / "run/functional.raw", corners.find(TYPICAL).vddio)
    assert turn_on_misses(printed, read) == list(TURN_ON)


def edges_file(path):
    """A pad that falls and rises behind its gates, with every crossing of half of 2 V known."""
    time = numpy.array([0, 30, 32, 34, 36, 130, 132, 134, 136, 294]) * 1e-9
    raw.write(path, {
        "time": time,
        "v(xdut.ng)": numpy.array([0, 0, 2, 2, 2, 2, 0, 0, 0, 0]),
        "v(xdut.pg)": numpy.array([0, 0, 2, 2, 2, 2, 2, 0, 0, 0]),
        "v(pad)": numpy.array([2, 2, 2, 2, 0, 0, 0, 0, 2, 2]),
    })


def test_turn_on_delays_of_known_edges(tmp_path):
    edges_file(tmp_path / "edges.raw")
    # ng rises through 1 V at 31 ns and the pad falls through it at 35 ns; pg falls at 133 ns, the pad rises at 135 ns
    assert turn_on_delays(tmp_path / "edges.raw", 2.0) == pytest.approx({"td_nmos_ns": 4.0, "td_pmos_ns": 2.0})


@pytest.mark.parametrize("nmos, pmos, misses", [
    (4.19, 2.0, []),
    (4.0, 1.91, []),
    (4.21, 2.0, ["td_nmos_ns"]),
    (3.79, 2.0, ["td_nmos_ns"]),
    (4.0, 2.11, ["td_pmos_ns"]),
    (2.0, 4.0, ["td_nmos_ns", "td_pmos_ns"]),
])
def test_turn_on_misses_just_past_five_percent(nmos, pmos, misses):
    read = {"td_nmos_ns": 4.0, "td_pmos_ns": 2.0}
    assert turn_on_misses({"td_nmos_ns": nmos, "td_pmos_ns": pmos}, read) == misses


def test_turn_on_delays_without_a_crossing_fail(tmp_path):
    edges_file(tmp_path / "edges.raw")
    with pytest.raises(AssertionError, match="never crosses"):
        turn_on_delays(tmp_path / "edges.raw", 5.0)


def test_turn_on_delays_without_a_gate_vector_fail(tmp_path):
    edges_file(tmp_path / "edges.raw")
    vectors = raw.read(tmp_path / "edges.raw")
    del vectors["v(xdut.ng)"]
    raw.write(tmp_path / "bare.raw", vectors)
    with pytest.raises(KeyError, match="xdut.ng"):
        turn_on_delays(tmp_path / "bare.raw", 2.0)


def test_turn_on_delays_of_a_garbled_file_fail(tmp_path):
    (tmp_path / "garbled.raw").write_bytes(b"Title: out_standard\nBinary:\n\x00\x01")
    with pytest.raises(raw.RawError):
        turn_on_delays(tmp_path / "garbled.raw", 2.0)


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
xpesd pad vddio vddio vddio sg13_hv_pmos {device_size("XP_ESD")}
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


# the 100 ns ramp runs against their own gate waveforms

@pytest.fixture(scope="module")
def gate_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate")
    body = runs_between(DECK.read_text(), "* gate runs", "* rest runs")
    log = spice.run(compose(body, corners.find(TYPICAL), "30p"), folder, "gate")
    return folder, log


def overdrive(path):
    """Time, vddio, and the largest ng and vddio - pg of one run, from its wrdata file."""
    table = numpy.loadtxt(path)
    # wrdata writes the scale before each vector: time, ng, time, pg, time, vddio
    time, ng, pg, vddio = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    return time, vddio, float(ng.max()), float((vddio - pg).max())


def test_powerup_gate_against_the_gate_waveforms(gate_runs):
    folder, log = gate_runs
    paths = sorted(folder.glob("gate_100n_*.txt"))
    assert [path.stem for path in paths] == ["gate_100n_p0_n1", "gate_100n_p1_n0"]
    corner = corners.find(TYPICAL)
    read = []
    for path in paths:
        time, vddio, ng, pg = overdrive(path)
        # the ramp came and the run went on well past it
        assert vddio[-1] == pytest.approx(corner.vddio, rel=1e-3)
        assert time[-1] >= 299e-9 and numpy.diff(time).max() <= 0.1e-9 * 1.001
        read.append((ng, pg))

    # each gate of each run on its own, so that a swapped or missing gate shows
    deck_ng = [float(value) for value in re.findall(r"(?m)^ng_over_v\s*=\s*(\S+)", log)]
    deck_pg = [float(value) for value in re.findall(r"(?m)^pg_over_v\s*=\s*(\S+)", log)]
    assert deck_ng == pytest.approx([ng for ng, _ in read], rel=0.05, abs=1e-3)
    assert deck_pg == pytest.approx([pg for _, pg in read], rel=0.05, abs=1e-3)
    found = spice.figures(log)
    assert found["powerup_gate_v"] == pytest.approx(max(max(pair) for pair in read), rel=0.05)


# the rest runs against the lone devices that carry vddio current

# An rshunt would draw picoamperes from every node that no lone device sees, so the deck sets none.
SHUNT = re.compile(r"(?im)^\.options?\b.*\brshunt")


@pytest.fixture(scope="module")
def rest_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rest")
    body = runs_between(DECK.read_text(), "* rest runs", "quit\n.endc")
    assert not SHUNT.search(DECK.read_text())
    log = spice.run(compose(body, corners.find(TYPICAL), "30p"), folder, "rest")
    states = {(int(c2p), int(en), int(hold)): float(value) for c2p, en, hold, value in
              re.findall(r"(?m)^rest c2p=(\d) c2p_en=(\d) hold=(\d): (\S+) uA", log)}
    return states, spice.figures(log)


def pad_devices():
    """(name, nodes, model, sizes) of every element line of the pad's own subcircuit."""
    text = PAD.read_text()
    block = re.search(r"(?ms)^\.subckt bp_pad_out_standard\b.*?^\.ends", text)
    assert block, f"no bp_pad_out_standard in {PAD.name}"
    found = []
    for line in block[0].splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = " ".join(word for word in words[1:] if "=" in word)
            found.append((words[0], nodes[:-1], nodes[-1], sizes))
    return found


# pad, pg and ng of each state at rest, and the hold of a hi-Z pad
STATES = {
    (0, 1, 0): {"pad": 0, "pg": 1, "ng": 1},
    (1, 1, 0): {"pad": 1, "pg": 0, "ng": 0},
    (0, 0, 0): {"pad": 0, "pg": 1, "ng": 0},
    (1, 0, 0): {"pad": 0, "pg": 1, "ng": 0},
    (0, 0, 1): {"pad": 1, "pg": 1, "ng": 0},
    (1, 0, 1): {"pad": 1, "pg": 1, "ng": 0},
}


def off_devices(devices, levels, held):
    """The transistors with vddio across them and their gate at their source, in one state.

    These are the output pair and the protection devices at the pad, and the gate drivers' devices
    whose drain is pg or ng and whose source is a rail. A pad held by the bench takes the current of
    its own NMOS devices from the holding source, not from vddio.
    """
    found = []
    for name, nodes, model, sizes in devices:
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos") or len(nodes) != 4:
            continue
        drain, _, source, _ = (node.lower() for node in nodes)
        if drain not in levels or source not in ("vddio", "vss"):
            continue
        high = levels[drain]
        if drain == "pad" and held and model == "sg13_hv_nmos":
            continue
        if model == "sg13_hv_nmos" and source == "vss" and high:
            found.append((name, model, sizes))
        elif model == "sg13_hv_pmos" and source == "vddio" and not high:
            found.append((name, model, sizes))
    return found


def vddio_blocks(devices):
    """Instances of the subcircuits defined in the pad's own file (the vdd detector), with their nets."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\w+)", PAD.read_text())) - {"bp_pad_out_standard"}
    return [(name, nodes, model) for name, nodes, model, _ in devices if model in defined]


def lone_currents(corner, folder, devices):
    """vddio current of each lone off device with vddio across it, and of each lone block, vdd up."""
    lines = []
    for name, model, sizes in devices:
        net = f"hi_{name.lower()}"
        if model == "sg13_hv_nmos":
            lines.append(f"x{name.lower()} {net} 0 0 0 {model} {sizes}")
        else:
            lines.append(f"x{name.lower()} 0 {net} {net} {net} {model} {sizes}")
        lines.append(f"v{name.lower()} {net} 0 {{vddio}}")
    for name, nodes, model in vddio_blocks(pad_devices()):
        tag = name.lower()
        mapped = {"vdd": f"vdd_{tag}", "vddio": f"hi_{tag}", "vss": "0"}
        lines.append(f"x{tag} {' '.join(mapped.get(node.lower(), f'{node.lower()}_{tag}') for node in nodes)} {model}")
        lines.append(f"v{tag} hi_{tag} 0 {{vddio}}")
        lines.append(f"vdd_{tag} vdd_{tag} 0 {{vdd}}")
    names = [line.split()[0] for line in lines if line.startswith("v") and not line.startswith("vdd_")]
    includes = "".join(f".include {path}\n" for path in SCHEMATICS)
    text = (f"* lone devices at rest\n{spice.header(corner)}{includes}" + "\n".join(lines) + "\n"
            ".option gmin=1e-11 noopiter\n"
            ".control\nop\n" + "".join(f"print -i({name})\n" for name in names) + ".endc\n.end\n")
    log = spice.run(text, folder, "lone")
    found = {}
    for name in names:
        match = re.search(rf"(?m)^-i\({name}\) = (\S+)", log)
        assert match, f"no current of {name}"
        found[name[1:]] = float(match[1])
    return found


def test_rest_idd_against_the_lone_devices(rest_runs, tmp_path):
    states, _ = rest_runs
    assert set(states) == set(STATES)
    devices = pad_devices()
    named = {name for name, *_ in devices}
    assert {"XP_OUT", "XN_OUT", "XP_ESD", "XN_ESD"} <= named

    chosen = {state: off_devices(devices, {"pad": levels["pad"], "pg": levels["pg"], "ng": levels["ng"]},
                                 held=state[1] == 0)
              for state, levels in STATES.items()}
    every = sorted({device for found_devices in chosen.values() for device in found_devices})
    currents = lone_currents(corners.find(TYPICAL), tmp_path, every)
    blocks = sum(currents[name.lower()] for name, _, _ in vddio_blocks(devices))

    hand = {state: 1e6 * (blocks + sum(currents[name.lower()] for name, _, _ in found_devices))
            for state, found_devices in chosen.items()}
    # The sum leaves out the small devices of the shifters, the nonoverlap and the drivers' first
    # stages, which put the deck some 15 to 25 % above it at the largest state. A band of 1.5 still
    # fails a figure that is off by two either way.
    assert max(hand.values()) / 1.5 < max(states.values()) < 1.5 * max(hand.values())


def test_rest_idd_is_the_largest_state(rest_runs):
    states, found = rest_runs
    assert found["rest_idd_ua"] == pytest.approx(max(states.values()), rel=1e-4)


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
