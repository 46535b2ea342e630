"""Schematic study of the vdd detector of bp_pad_out_standard over the locked corners and both ends of the bus range."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, corners, spice  # noqa: E402
from bridgepads.files import write_beside  # noqa: E402

SCHEMATIC = ROOT / "cells/bp_pad_out_standard/bp_pad_out_standard.spice"
LEVEL_UP = ROOT / "cells/bp_level_up/bp_level_up.spice"
REPORT = ROOT / "doc/reports/vdd_detect_sizing.txt"
RUNS = ROOT / "build/size_vdd_detect"
WORKERS = 2

VDD_LOWEST = 1.08
MARGIN_AIM = 0.25
HYSTERESIS_AIM = 0.02
HIGH_PCT = 90
LOW_PCT = 10

SLOW_RAMP_US = 200
FAST_RAMP_US = 1
POWERUP_RAMPS = (("10us", 10e-6), ("1ms", 1e-3))

BUS_ENDS = (1.6, 3.6)
TEMPERATURES = (-40, 125)
PROCESS_VDD = {"tt": 1.2, "ss": 1.08, "sf": 1.08, "ff": 1.32, "fs": 1.32}

# (W, L) in um of XN_SENSE and XP_HOLD; None leaves XP_HOLD out
CANDIDATES = {
    "no_hold": ((2.0, 0.45), None),
    "hold_5_narrow": ((1.4, 0.45), (0.3, 5)),
    "hold_5": ((2.0, 0.45), (0.3, 5)),
}

LOAD = """\
xshift1 vss det y1 yn1 vddio vdd vss bp_level_up
xshift2 vss det y2 yn2 vddio vdd vss bp_level_up
XN_HOLD_NG vss det vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xdet vdd det vddio_det vss vdd_detect
vmeas vddio vddio_det 0
vvss vss 0 0
"""

TRIP_BODY = """\
vvddio vddio 0 {vddio}
vvdd vdd 0 pwl(0 0 {t_up} 0 {t_top} {vdd} {t_down} {vdd} {t_bottom} 0 {t_end} 0)
.param settle=20u
.param t_up={settle} t_top={t_up+ramp} t_down={t_top+settle} t_bottom={t_down+ramp} t_end={t_bottom+settle}
.tran {ramp/400} {t_end} 0 {ramp/400}

.meas tran trip_rise_v find v(vdd) when v(det)={vddio/2} fall=1
.meas tran trip_fall_v find v(vdd) when v(det)={vddio/2} rise=1
.meas tran idle_a avg i(vmeas) from={t_up-settle/4} to={t_up}
.meas tran on_a avg i(vmeas) from={t_down-settle/4} to={t_down}
.meas tran det_on find v(det) at={t_down}
.meas tran det_off find v(det) at={t_end-settle/4}
.meas tran idle_pa param={1e12*idle_a}
.meas tran on_na param={1e9*on_a}
.meas tran det_on_pct param={100*det_on/vddio}
.meas tran det_off_pct param={100*det_off/vddio}
"""
TRIP_FIGURES = ("trip_rise_v", "trip_fall_v", "idle_pa", "on_na", "det_on_pct", "det_off_pct")

STEP_BODY = """\
vvddio vddio 0 {vddio}
vvdd vdd 0 pwl(0 0 {t_up} 0 {t_top} {vdd} {t_down} {vdd} {t_bottom} 0 {t_end} 0)
.param t_top={t_up+ramp} t_down={t_top+rest} t_bottom={t_down+ramp} t_end={t_bottom+rest}
.tran 1n {t_end} 0 10n

.meas tran det_low_s when v(det)={low_frac*vddio} fall=1
.meas tran det_mid_fall_s when v(det)={vddio/2} fall=1
.meas tran det_mid_rise_s when v(det)={vddio/2} rise=1
.meas tran det_high_s when v(det)={high_frac*vddio} rise=1
.meas tran det_on find v(det) at={t_down}
.meas tran det_off find v(det) at={t_end-rest/4}
.meas tran det_on_pct param={100*det_on/vddio}
.meas tran det_off_pct param={100*det_off/vddio}
"""
STEP_FIGURES = ("det_low_s", "det_mid_fall_s", "det_mid_rise_s", "det_high_s", "det_on_pct", "det_off_pct")
STEP_START_S = 2e-6
STEP_REST_S = 4e-6

POWERUP_BODY = """\
vvdd vdd 0 0
vvddio vddio 0 pwl(0 0 {ramp} {vddio})
.tran {ramp/2000} {1.2*ramp}

* each of these is positive where its condition holds, with 1 mV to spare so that all start negative at 0 V
bhalf half 0 v=v(det)-0.5*v(vddio)-1m
bhigh high 0 v=v(det)-{high_frac}*v(vddio)-1m
breset reset 0 v=min(min({low_frac}*v(vddio)-v(y1), v(yn1)-{high_frac}*v(vddio)),
+ min({low_frac}*v(vddio)-v(y2), v(yn2)-{high_frac}*v(vddio)))-1m

.meas tran half_first_v find v(vddio) when v(half)=0 rise=1
.meas tran half_from_v find v(vddio) when v(half)=0 cross=last
.meas tran high_from_v find v(vddio) when v(high)=0 cross=last
.meas tran reset_from_v find v(vddio) when v(reset)=0 cross=last
.meas tran half_end find v(half) at={1.1*ramp}
.meas tran high_end find v(high) at={1.1*ramp}
.meas tran reset_end find v(reset) at={1.1*ramp}
.meas tran y1_peak max v(y1)
.meas tran y2_peak max v(y2)
.meas tran y_peak_mv param={1000*max(y1_peak, y2_peak)}
"""
POWERUP_FIGURES = ("half_first_v", "half_from_v", "high_from_v", "reset_from_v",
                   "half_end", "high_end", "reset_end", "y_peak_mv")


class SizingError(Exception):
    pass


def device_line(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise SizingError(f"{name}: expected one instance in {SCHEMATIC.name}, found {len(lines)}")
    return lines[0]


def size_of(line):
    values = {}
    for key in ("w", "l"):
        match = re.search(rf"\b{key}=([0-9.]+)u\b", line)
        if not match:
            raise SizingError(f"no {key}= in um on: {line}")
        values[key] = float(match[1])
    return values["w"], values["l"]


def committed_sizing(text):
    sense = size_of(device_line(text, "XN_SENSE"))
    holds = [line for line in text.splitlines() if line.split()[:1] == ["XP_HOLD"]]
    if len(holds) > 1:
        raise SizingError(f"XP_HOLD: {len(holds)} instances in {SCHEMATIC.name}")
    return sense, size_of(holds[0]) if holds else None


def apply_sizing(text, sizing):
    """The schematic with the candidate's sense NMOS and hysteresis PMOS; without one, XP_HOLD is dropped."""
    sense, hold = sizing
    line = device_line(text, "XN_SENSE")
    sized = re.sub(r"\bw=[0-9.]+u\b", f"w={sense[0]:g}u", line)
    text = text.replace(line, re.sub(r"\bl=[0-9.]+u\b", f"l={sense[1]:g}u", sized))
    line = device_line(text, "XP_HOLD")
    if hold is None:
        return text.replace(line + "\n", "")
    sized = re.sub(r"\bw=[0-9.]+u\b", f"w={hold[0]:g}u", line)
    return text.replace(line, re.sub(r"\bl=[0-9.]+u\b", f"l={hold[1]:g}u", sized))


def extra_points(locked):
    """Both bus ends at both temperatures for every process, where no locked corner sits."""
    taken = {(corner.process, corner.vddio, corner.temp) for corner in locked}
    points = []
    for process, vdd in PROCESS_VDD.items():
        for vddio in BUS_ENDS:
            for temp in TEMPERATURES:
                if (process, vddio, float(temp)) in taken:
                    continue
                name = f"{process}_{vdd:.2f}V_{vddio:.2f}V_{'m40' if temp < 0 else temp}C".replace(".", "p")
                points.append(corners.Corner(name, process, vdd, float(temp), vddio))
    return points


def deck(title, corner, body, params):
    params = {"low_frac": LOW_PCT / 100, "high_frac": HIGH_PCT / 100, **params}
    settings = " ".join(f"{key}={value:g}" for key, value in params.items())
    return "\n".join([f"* {title}", spice.header(corner).rstrip(), f".include {LEVEL_UP}",
                      ".include vdd_detect.spice", f".param {settings}", LOAD, body, ".end"]) + "\n"


def run(job):
    """One deck in its own folder; a failed run or a missing or non-finite figure is an error."""
    key, corner, netlist, text, wanted = job
    folder = RUNS / key
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vdd_detect.spice").write_text(netlist)
    try:
        found = spice.figures(spice.run(text, folder, "detect"))
    except spice.SpiceError as error:
        return key, None, f"{key} at {corner.name}: {error}"
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        return key, None, f"{key} at {corner.name}: no {', '.join(missing)} (see {folder / 'detect.out'})"
    return key, found, None


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(run, jobs))
    failures = [problem for _, _, problem in outcomes if problem]
    if failures:
        raise SizingError("; ".join(failures))
    return {key: found for key, found, _ in outcomes}


def trip_job(key, point, netlist, ramp_us):
    text = deck("vdd_detect: vdd ramped slowly up and down", point, TRIP_BODY, {"ramp": ramp_us * 1e-6})
    return key, point, netlist, text, TRIP_FIGURES


def summary(rows):
    """Highest rise, lowest fall and least hysteresis over (point, rise, fall) rows, each with its point."""
    rise = max(rows, key=lambda row: row[1])
    fall = min(rows, key=lambda row: row[2])
    hysteresis = min(rows, key=lambda row: row[1] - row[2])
    return (rise[1], rise[0]), (fall[2], fall[0]), (hysteresis[1] - hysteresis[2], hysteresis[0])


def margins(entry):
    (rise, _), (fall, _), _ = entry
    return fall, VDD_LOWEST - rise


def meets_aims(entry):
    low, high = margins(entry)
    return low >= MARGIN_AIM and high >= MARGIN_AIM and entry[2][0] >= HYSTERESIS_AIM


def pick(summaries):
    """Among the candidates that meet every aim, the one with the greatest lesser margin."""
    eligible = [name for name, entry in summaries.items() if meets_aims(entry)]
    if not eligible:
        return None
    return max(eligible, key=lambda name: min(margins(summaries[name])))


def step_figures(found, trip_rise, trip_fall, vdd):
    """Times of the 1 us ramps against the instants at which vdd passes given levels, in ns."""
    ramp = FAST_RAMP_US * 1e-6
    rising = STEP_START_S
    falling = STEP_START_S + ramp + STEP_REST_S

    def up(level):
        return rising + level / vdd * ramp

    def down(level):
        return falling + (vdd - level) / vdd * ramp

    return {"lead_ns": 1e9 * (up(VDD_LOWEST) - found["det_low_s"]),
            "fall_delay_ns": 1e9 * (found["det_mid_fall_s"] - up(trip_rise)),
            "rise_delay_ns": 1e9 * (found["det_mid_rise_s"] - down(trip_fall)),
            "held_ns": 1e9 * (found["det_high_s"] - down(VDD_LOWEST))}


def subcircuit(text, name):
    """The lines of one .subckt of a netlist, from its .subckt line to its .ends."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b[^\n]*\n?", text, re.M | re.S)
    if not match:
        raise SizingError(f"{SCHEMATIC.name} has no .subckt {name}")
    return match.group(0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"also write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    for path in (SCHEMATIC, LEVEL_UP):
        if not path.is_file():
            raise SizingError(f"no {path}")
    schematic = subcircuit(SCHEMATIC.read_text(), "vdd_detect")
    committed = committed_sizing(schematic)
    held = next((name for name, sizing in CANDIDATES.items() if sizing == committed), None)
    if held is None:
        raise SizingError(f"{SCHEMATIC.name} holds no candidate (XN_SENSE and XP_HOLD at {committed})")
    locked = corners.load()
    points = locked + extra_points(locked)

    # every candidate on the slow ramp
    netlists = {name: apply_sizing(schematic, sizing) for name, sizing in CANDIDATES.items()}
    results = run_all([trip_job(f"trip_{name}_{point.name}", point, netlists[name], SLOW_RAMP_US)
                       for name in CANDIDATES for point in points])
    trips = {name: [(point.name, *(results[f"trip_{name}_{point.name}"][figure]
                                    for figure in ("trip_rise_v", "trip_fall_v"))) for point in points]
             for name in CANDIDATES}
    summaries = {name: summary(rows) for name, rows in trips.items()}
    chosen = pick(summaries)
    if chosen is None:
        raise SizingError("no candidate meets every aim")
    if chosen != held:
        raise SizingError(f"{SCHEMATIC.name} holds {held}, but {chosen} is chosen; size the schematic as {chosen}")
    netlist = netlists[chosen]
    trip = {point.name: results[f"trip_{chosen}_{point.name}"] for point in points}

    # the chosen sizing: half as fast, 1 us ramps and vddio ramps
    jobs = [trip_job(f"slower_{corner.name}", corner, netlist, 2 * SLOW_RAMP_US) for corner in locked]
    for point in points:
        params = {"ramp": FAST_RAMP_US * 1e-6, "t_up": STEP_START_S, "rest": STEP_REST_S}
        jobs.append((f"step_{point.name}", point, netlist,
                     deck("vdd_detect: vdd ramped up and down in 1 us", point, STEP_BODY, params), STEP_FIGURES))
        for label, ramp in POWERUP_RAMPS:
            jobs.append((f"powerup_{label}_{point.name}", point, netlist,
                         deck(f"vdd_detect: vddio ramped in {label} with vdd at 0 V", point, POWERUP_BODY,
                              {"ramp": ramp}), POWERUP_FIGURES))
    results = run_all(jobs)

    # checks at every point
    problems = []
    steps, moves = {}, {}
    for point in points:
        where, found = point.name, trip[point.name]
        rise, fall = found["trip_rise_v"], found["trip_fall_v"]
        if found["det_on_pct"] > LOW_PCT or found["det_off_pct"] < HIGH_PCT:
            problems.append(f"{where}: det at {found['det_on_pct']:.1f} % with vdd up and "
                            f"{found['det_off_pct']:.1f} % with vdd down on the slow ramp")
        step = results[f"step_{point.name}"]
        if step["det_on_pct"] > LOW_PCT or step["det_off_pct"] < HIGH_PCT:
            problems.append(f"{where}: det at {step['det_on_pct']:.1f} % with vdd up and "
                            f"{step['det_off_pct']:.1f} % with vdd down after the 1 us ramps")
        steps[point.name] = step_figures(step, rise, fall, point.vdd)
        if steps[point.name]["lead_ns"] < 0:
            problems.append(f"{where}: det under {LOW_PCT} % only {-steps[point.name]['lead_ns']:.0f} ns "
                            f"after vdd reached {VDD_LOWEST:g} V on the 1 us ramp")
        for label, _ in POWERUP_RAMPS:
            powerup = results[f"powerup_{label}_{point.name}"]
            for figure in ("half_end", "high_end", "reset_end"):
                if powerup[figure] <= 0:
                    problems.append(f"{where}, {label} vddio ramp: {figure[:-4]} condition not met at the end")
    for corner in locked:
        slower = results[f"slower_{corner.name}"]
        moves[corner.name] = 1000 * max(abs(slower["trip_rise_v"] - trip[corner.name]["trip_rise_v"]),
                                        abs(slower["trip_fall_v"] - trip[corner.name]["trip_fall_v"]))
    if problems:
        raise SizingError("; ".join(problems))

    (rise, rise_at), (fall, fall_at), (hysteresis, hysteresis_at) = summaries[chosen]
    low_margin, high_margin = margins(summaries[chosen])
    idle = max(points, key=lambda point: trip[point.name]["idle_pa"])
    standing = max(points, key=lambda point: trip[point.name]["on_na"])
    least = min(points, key=lambda point: trip[point.name]["on_na"])

    lines = ["# made by: python scripts/size_vdd_detect.py --write", "",
             "The detector is a ratioed inverter on vddio. XN_SENSE takes vdd on its gate and pulls sense down "
             "against a weak pull-up of four 0.3/10 um sg13_hv PMOS in series with their gates at vss (the kit's "
             "pycell allows at most 10 um of length), which sets the standing current. Two small inverters, ready "
             "and det, follow. They restore the polarity, because sense is already high while vdd is missing, and "
             "they give det clean edges. A lone ratioed stage would leave rst between the rails, with XN_RST half "
             "on against the shifter's latch, for as long as vdd sits near the trip. ready also drives XP_HOLD, "
             "which bypasses three of the four pull-up devices while vdd is missing and so gives the hysteresis. "
             "XP_CAP, a PMOS gate between sense and vddio, lets sense follow a fast vddio ramp that the weak "
             "pull-up cannot. XC_DET, an 18 by 18 um MIM from det to vddio, holds det near vddio while vddio "
             "ramps and the detector's transistors are still off.", "",
             f"Schematic runs of {SCHEMATIC.relative_to(ROOT)} at the {len(locked)} locked corners and "
             f"{len(points) - len(locked)} more points that put vddio at {BUS_ENDS[0]:g} and {BUS_ENDS[1]:g} V at "
             f"{TEMPERATURES[0]} and {TEMPERATURES[1]} C for every process (vdd at the process's corner value). "
             "det is loaded by two bp_level_up from "
             f"{LEVEL_UP.relative_to(ROOT)} with a at 0 V and by the gate of a 2/0.45 um sg13_hv NMOS. The "
             "detector's vddio current is measured on its own supply pin.", "",
             "A trip point is the vdd at which det crosses half of vddio on a ramp from 0 V to the corner's vdd "
             f"in {SLOW_RAMP_US} us, up (rise) and back down (fall), with 20 us of rest before, between and after. "
             f"Aims at every point: fall at least {MARGIN_AIM:g} V above 0 V, rise at least {MARGIN_AIM:g} V "
             f"under {VDD_LOWEST:g} V, hysteresis at least {1000 * HYSTERESIS_AIM:g} mV. Among the candidates "
             "that meet them the one with the greatest lesser margin is chosen.", "",
             "## Candidates", "",
             "Every candidate has the weak pull-up of four 0.3/10 um sg13_hv PMOS in series and the same "
             "ready and det inverters. W/L in um:", "",
             "| Candidate | XN_SENSE | XP_HOLD | Highest rise V | at | Lowest fall V | at | Least hyst mV | at | "
             "Margins V | Aims |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (sense, hold) in CANDIDATES.items():
        entry = summaries[name]
        (c_rise, c_rise_at), (c_fall, c_fall_at), (c_hyst, c_hyst_at) = entry
        low, high = margins(entry)
        lines.append(f"| {name} | {sense[0]:g}/{sense[1]:g} | {f'{hold[0]:g}/{hold[1]:g}' if hold else 'none'} | "
                     f"{c_rise:.3f} | {c_rise_at} | {c_fall:.3f} | {c_fall_at} | {1000 * c_hyst:.0f} | "
                     f"{c_hyst_at} | {low:.3f}, {high:.3f} | {'met' if meets_aims(entry) else 'missed'} |")
    lines += ["", f"Chosen: {chosen}, which the schematic holds. Its highest rising trip is {rise:.3f} V "
              f"({rise_at}), {high_margin:.3f} V under {VDD_LOWEST:g} V, and its lowest falling trip "
              f"{fall:.3f} V ({fall_at}), {low_margin:.3f} V above 0 V. The least hysteresis is "
              f"{1000 * hysteresis:.0f} mV ({hysteresis_at}).", "",
              "## Trip points and standing current", "",
              f"Standing current is the mean vddio current of the detector over the last 5 us of rest with vdd at "
              f"0 V and with vdd at the corner's value. Slower is the largest move of either trip point with the "
              f"ramp twice as slow ({2 * SLOW_RAMP_US} us), run at the locked corners only. On the slow ramp det "
              f"is under {LOW_PCT} % of vddio with vdd up and over {HIGH_PCT} % with vdd back at 0 V at every "
              "point.", "",
              "| Point | Rise V | Fall V | Hyst mV | I at vdd 0 V pA | I at vdd on nA | Slower mV |",
              "|---|---|---|---|---|---|---|"]
    for point in points:
        found = trip[point.name]
        slower = f"{moves[point.name]:.1f}" if point.name in moves else "not run"
        lines.append(f"| {point.name} | {found['trip_rise_v']:.3f} | {found['trip_fall_v']:.3f} | "
                     f"{1000 * (found['trip_rise_v'] - found['trip_fall_v']):.0f} | {found['idle_pa']:.0f} | "
                     f"{found['on_na']:.0f} | {slower} |")
    lines += ["", f"With vdd on the detector draws {trip[least.name]['on_na']:.0f} nA ({least.name}) to "
              f"{trip[standing.name]['on_na']:.0f} nA ({standing.name}), the current of the weak pull-up. With "
              f"vdd at 0 V it draws at most {trip[idle.name]['idle_pa']:.0f} pA ({idle.name}).", "",
              "## 1 us vdd ramps", "",
              f"vdd rises from 0 V to the corner's value in {FAST_RAMP_US} us, rests {1e6 * STEP_REST_S:g} us "
              f"and falls back in {FAST_RAMP_US} us. Lead is the time by which det is under {LOW_PCT} % of vddio "
              f"before vdd reaches {VDD_LOWEST:g} V. The delays run from vdd passing the point's slow-ramp trip to det "
              f"at half of vddio. Held is the time from vdd falling through {VDD_LOWEST:g} V to det over "
              f"{HIGH_PCT} % of vddio, during which rst still leaves the shifters free.", "",
              "| Point | Lead ns | det fall delay ns | det rise delay ns | Held ns |", "|---|---|---|---|---|"]
    for point in points:
        step = steps[point.name]
        lines.append(f"| {point.name} | {step['lead_ns']:.0f} | {step['fall_delay_ns']:.1f} | "
                     f"{step['rise_delay_ns']:.1f} | {step['held_ns']:.0f} |")
    worst_lead = min(points, key=lambda point: steps[point.name]["lead_ns"])
    worst_fall = max(points, key=lambda point: steps[point.name]["fall_delay_ns"])
    worst_rise = max(points, key=lambda point: steps[point.name]["rise_delay_ns"])
    worst_held = max(points, key=lambda point: steps[point.name]["held_ns"])
    lines += ["", f"The least lead is {steps[worst_lead.name]['lead_ns']:.0f} ns ({worst_lead.name}). The longest "
              f"delays are {steps[worst_fall.name]['fall_delay_ns']:.1f} ns for det falling ({worst_fall.name}) and "
              f"{steps[worst_rise.name]['rise_delay_ns']:.1f} ns for det rising ({worst_rise.name}), and the "
              f"longest hold is {steps[worst_held.name]['held_ns']:.0f} ns ({worst_held.name}).", "",
              "## vddio ramps with vdd at 0 V", "",
              "vddio rises from 0 V to the point's value in 10 us and in 1 ms. Each figure is the vddio in V from "
              "which a condition holds to the end of the run: det over half of vddio (first: where it is first "
              f"met), det over {HIGH_PCT} % of vddio, and both bp_level_up in reset with y under {LOW_PCT} % and "
              f"y_n over {HIGH_PCT} % of vddio. Every condition holds at the end of every run. y peak is the "
              "highest y of either shifter.", "",
              "| Point | Ramp | det half first | det half | det high | reset | y peak mV |",
              "|---|---|---|---|---|---|---|"]
    for point in points:
        for label, _ in POWERUP_RAMPS:
            found = results[f"powerup_{label}_{point.name}"]
            lines.append(f"| {point.name} | {label} | {found['half_first_v']:.3f} | {found['half_from_v']:.3f} | "
                         f"{found['high_from_v']:.3f} | {found['reset_from_v']:.3f} | {found['y_peak_mv']:.0f} |")
    worst = {figure: max(((results[f"powerup_{label}_{point.name}"][figure], point.name, label)
                          for point in points for label, _ in POWERUP_RAMPS))
             for figure in ("half_from_v", "high_from_v", "reset_from_v", "y_peak_mv")}
    lines += ["", f"At worst det stays over half of vddio from {worst['half_from_v'][0]:.3f} V of vddio "
              f"({worst['half_from_v'][1]}, {worst['half_from_v'][2]}) and over {HIGH_PCT} % from "
              f"{worst['high_from_v'][0]:.3f} V ({worst['high_from_v'][1]}, {worst['high_from_v'][2]}), and both "
              f"shifters are in reset from {worst['reset_from_v'][0]:.3f} V ({worst['reset_from_v'][1]}, "
              f"{worst['reset_from_v'][2]}). y peaks at {worst['y_peak_mv'][0]:.0f} mV "
              f"({worst['y_peak_mv'][1]}, {worst['y_peak_mv'][2]}).", ""]
    early = [f"{point.name} ({label})" for point in points for label, _ in POWERUP_RAMPS
             if results[f"powerup_{label}_{point.name}"]["half_first_v"]
             < results[f"powerup_{label}_{point.name}"]["half_from_v"] - 0.05]
    if early:
        lines += [f"At {', '.join(early)} det first passes half of vddio through XC_DET and then sags below it "
                  "while XN_SENSE leaks more than the weak pull-up carries, until vddio turns the pull-up on.", ""]
    lines += ["## Runs", "",
              f"{len(CANDIDATES) * len(points)} slow-ramp runs of the candidates, {len(locked)} with the ramp twice "
              f"as slow, {len(points)} runs of the 1 us ramps and {len(points) * len(POWERUP_RAMPS)} vddio ramps, "
              f"on {WORKERS} workers with one ngspice thread each, every run in its own folder under "
              f"{RUNS.relative_to(ROOT)}. Not run: mismatch, extraction, the pad around the detector and its "
              "output pair, and the detector's own upset and leakage under total dose."]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.write:
        write_beside(REPORT, text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, spice.SpiceError, corners.CornerError) as error:
        sys.exit(f"size_vdd_detect: {error}")
