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
WORKERS = 6

VDD_LOWEST = 1.08
MARGIN_AIM = 0.25
FALL_AIM = 0.1
STANDING_AIM_PA = 1000
HIGH_PCT = 90
LOW_PCT = 10

SLOW_RAMP_US = 200
FAST_RAMP_US = 1
POWERUP_RAMPS = (("100ns", 100e-9), ("10us", 10e-6), ("1ms", 1e-3))
VDDIO_SETTLE_US = 10

# (label, fall time from the point's vdd to 0 V, vdd where the fall stops)
FALLS = (("20ms", 20e-3, 0.0), ("200ms", 200e-3, 0.0), ("200ms_to_0p1V", 200e-3, 0.1))
FALL_HOLD_MS = 20
FALL_STEPS = 2000
BAND_SHARE = 0.9
BAND_RAMPS = (("10us", 10e-6), ("1ms", 1e-3))
BAND_HOLD_US = 100

BUS_ENDS = (1.6, 3.6)
TEMPERATURES = (-40, 125)
PROCESS_VDD = {"tt": 1.2, "ss": 1.08, "sf": 1.08, "ff": 1.32, "fs": 1.32}

# (W, L) in um of the sense NMOS in series and of the fill PMOS in series, XP_TRACK's (W, L), the side of the
# square XC_STORE, and XP_LEAK's (W, L, fingers) or None
STACKED = (((1.5, 1.0),) * 2, ((0.3, 10.0),), (0.3, 10.0), 18.0)
CANDIDATES = {
    "no_leak": (*STACKED, None),
    "leak_5u": (*STACKED, (5.0, 0.45, 1)),
    "leak_10u": (*STACKED, (10.0, 0.45, 2)),
    "leak_20u": (*STACKED, (20.0, 0.45, 4)),
}
SIZED = ("XN_SENSE", "XP_FILL", "XP_TRACK", "XC_STORE", "XP_LEAK")

# gates of the pad's own det and det_n loads
LOAD = """\
xshift1 vss det y1 yn1 vddio vdd vss bp_level_up
xshift2 vss det y2 yn2 vddio vdd vss bp_level_up
XN_HOLD vss det vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XN_NPRE vss det vss vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XP_PPRE vddio det_n vddio vddio sg13_hv_pmos w=8u l=0.45u ng=2 m=1
xdet vdd det det_n vddio_det vss vdd_detect
vmeas vddio vddio_det 0
vvss vss 0 0
"""

TRIP_BODY = """\
vvddio vddio 0 pwl(0 0 {settle/2} {vddio})
vvdd vdd 0 pwl(0 0 {t_up} 0 {t_top} {vdd} {t_down} {vdd} {t_bottom} 0 {t_end} 0)
.param settle=20u
.param t_up={settle} t_top={t_up+ramp} t_down={t_top+settle} t_bottom={t_down+ramp} t_end={t_bottom+settle}
.tran {ramp/400} {t_end} 0 {ramp/400}

.meas tran trip_rise_v find v(vdd) when v(det)={vddio/2} fall=1 from={t_up}
* vdd where det first passes half of vddio on the way down, 0 V where it never does
bfall fall 0 v=u(time-{t_down})*u(v(det)-{vddio/2})*v(vdd)
.meas tran trip_fall_v max v(fall)
.meas tran idle_a avg i(vmeas) from={t_up-settle/4} to={t_up}
.meas tran on_a avg i(vmeas) from={t_down-settle/4} to={t_down}
.meas tran det_on find v(det) at={t_down}
.meas tran det_off find v(det) at={t_end-settle/4}
.meas tran idle_pa param={1e12*idle_a}
.meas tran on_pa param={1e12*on_a}
.meas tran det_on_pct param={100*det_on/vddio}
.meas tran det_off_pct param={100*det_off/vddio}
"""
TRIP_FIGURES = ("trip_rise_v", "trip_fall_v", "idle_pa", "on_pa", "det_on_pct", "det_off_pct")

FALL_TAIL = """\
.param t_bottom={t_down+fall*(vdd-stop)/vdd} t_end={t_bottom+hold}

* With the long steps these falls allow, the default tolerances give up where det flips (trapezoidal
* at ss_1p08V_3p60V_m40C, gear at tt_1p20V_3p60V_125C, both with a 20 um leaker).
.option method=gear reltol=1e-4 trtol=1
.tran {fall/steps} {t_end} 0 {fall/steps}

* vdd where det first passes half of vddio on the way down, 0 V where it never does
bfall fall 0 v=u(time-{t_down})*u(v(det)-{vddio/2})*v(vdd)
.meas tran trip_fall_v max v(fall)
.meas tran det_on find v(det) at={t_down}
.meas tran det_end find v(det) at={t_end-hold/100}
.meas tran store_v find v(xdet.store) at={t_down}
.meas tran det_on_pct param={100*det_on/vddio}
.meas tran det_end_pct param={100*det_end/vddio}
"""

# vdd falls right after a power-up, with XC_STORE still charged from it
FALL_BODY = """\
vvddio vddio 0 pwl(0 0 {settle/2} {vddio})
vvdd vdd 0 pwl(0 0 {settle} 0 {t_top} {vdd} {t_down} {vdd} {t_bottom} {stop} {t_end} {stop})
.param settle=20u t_top={settle+rise} t_down={t_top+settle}
""" + FALL_TAIL

# vdd falls from the operating point with both supplies up, where the store node has leaked to its own level
LONG_FALL_BODY = """\
vvddio vddio 0 {vddio}
vvdd vdd 0 pwl(0 {vdd} {t_down} {vdd} {t_bottom} {stop} {t_end} {stop})
.param t_down=20u
""" + FALL_TAIL
FALL_FIGURES = ("trip_fall_v", "det_on_pct", "det_end_pct", "store_v")

BAND_BODY = """\
vvdd vdd 0 {band}
vvddio vddio 0 pwl(0 0 {ramp} {vddio})
.option method=gear reltol=1e-4
.tran {ramp/2000} {ramp+hold} 0 {ramp/2000}

.meas tran det_end find v(det) at={ramp+0.99*hold}
.meas tran det_end_pct param={100*det_end/vddio}
"""
BAND_FIGURES = ("det_end_pct",)

STEP_BODY = """\
vvddio vddio 0 pwl(0 0 {io_ramp} {vddio})
vvdd vdd 0 pwl(0 0 {t_up} 0 {t_top} {vdd} {t_down} {vdd} {t_bottom} 0 {t_end} 0)
.param t_top={t_up+ramp} t_down={t_top+rest} t_bottom={t_down+ramp} t_end={t_bottom+rest}
.tran 1n {t_end} 0 10n

.meas tran det_low_s when v(det)={low_frac*vddio} fall=1 from={t_up}
.meas tran det_mid_fall_s when v(det)={vddio/2} fall=1 from={t_up}
.meas tran det_mid_rise_s when v(det)={vddio/2} rise=1 from={t_down}
.meas tran det_high_s when v(det)={high_frac*vddio} rise=1 from={t_down}
.meas tran det_on find v(det) at={t_down}
.meas tran det_off find v(det) at={t_end-rest/4}
.meas tran det_on_pct param={100*det_on/vddio}
.meas tran det_off_pct param={100*det_off/vddio}
"""
STEP_FIGURES = ("det_low_s", "det_mid_fall_s", "det_mid_rise_s", "det_high_s", "det_on_pct", "det_off_pct")
STEP_IO_RAMP_S = 1e-6
STEP_START_S = 4e-6
STEP_REST_S = 4e-6

POWERUP_BODY = """\
vvdd vdd 0 0
vvddio vddio 0 pwl(0 0 {ramp} {vddio})
.tran {ramp/2000} {1.2*ramp}

* each of these is positive where its condition holds, with 1 mV to spare so that all start negative at 0 V
bhalf half 0 v=v(det)-0.5*v(vddio)-1m
bhigh high 0 v=v(det)-{high_frac}*v(vddio)-1m
bready ready 0 v={low_frac}*v(vddio)-v(det_n)-1m
breset reset 0 v=min(min({low_frac}*v(vddio)-v(y1), v(yn1)-{high_frac}*v(vddio)),
+ min({low_frac}*v(vddio)-v(y2), v(yn2)-{high_frac}*v(vddio)))-1m

.meas tran half_first_v find v(vddio) when v(half)=0 rise=1
.meas tran half_from_v find v(vddio) when v(half)=0 cross=last
.meas tran high_from_v find v(vddio) when v(high)=0 cross=last
.meas tran reset_from_v find v(vddio) when v(reset)=0 cross=last
.meas tran ready_from_v find v(vddio) when v(ready)=0 cross=last
.meas tran half_end find v(half) at={1.1*ramp}
.meas tran high_end find v(high) at={1.1*ramp}
.meas tran reset_end find v(reset) at={1.1*ramp}
.meas tran ready_end find v(ready) at={1.1*ramp}
.meas tran det_n_peak max v(det_n)
.meas tran det_n_peak_mv param={1000*det_n_peak}
.meas tran y1_peak max v(y1)
.meas tran y2_peak max v(y2)
.meas tran y_peak_mv param={1000*max(y1_peak, y2_peak)}
"""
POWERUP_FIGURES = ("half_first_v", "half_from_v", "high_from_v", "reset_from_v", "ready_from_v",
                   "half_end", "high_end", "reset_end", "ready_end", "y_peak_mv", "det_n_peak_mv")


class SizingError(Exception):
    pass


def size_of(line):
    values = {}
    for key in ("w", "l"):
        match = re.search(rf"\b{key}=([0-9.]+)u\b", line)
        if not match:
            raise SizingError(f"no {key}= in um on: {line}")
        values[key] = float(match[1])
    return values["w"], values["l"]


def group(text, prefix):
    """The instance lines whose names start with prefix, in their order in the netlist."""
    return [line for line in text.splitlines() if line.split()[:1] and line.split()[0].startswith(prefix)]


def fingers_of(line):
    match = re.search(r"\bng=([0-9]+)\b", line)
    if not match:
        raise SizingError(f"no ng= on: {line}")
    return int(match[1])


def committed_sizing(text):
    sense, fill, track, store, leak = (group(text, prefix) for prefix in SIZED)
    if not sense or not fill or len(track) != 1 or len(store) != 1 or len(leak) > 1:
        raise SizingError(f"{SCHEMATIC.name}: vdd_detect needs XN_SENSE and XP_FILL devices, one XP_TRACK, "
                          "one XC_STORE and at most one XP_LEAK")
    width, length = size_of(store[0])
    if width != length:
        raise SizingError(f"XC_STORE is {width:g} by {length:g} um, not square")
    # A leaker gated by det_n is fully on while vdd is missing and holds det high for good.
    if leak and leak[0].split()[1:5] != ["sense", "vddio", "vddio", "vddio"]:
        raise SizingError(f"XP_LEAK must run from vddio into sense with gate and bulk on vddio: {leak[0]}")
    return (tuple(size_of(line) for line in sense), tuple(size_of(line) for line in fill),
            size_of(track[0]), width, (*size_of(leak[0]), fingers_of(leak[0])) if leak else None)


def sized_lines(sizing):
    """The sense pair, fill chain, XP_TRACK, XC_STORE and XP_LEAK of one candidate."""
    sense, fill, track, store, leak = sizing
    nodes = ["sense"] + [f"sense_s{index}" for index in range(1, len(sense))] + ["vss"]
    lines = [f"XN_SENSE{index + 1} {nodes[index]} vdd {nodes[index + 1]} vss sg13_hv_nmos w={w:g}u l={l:g}u ng=1 m=1"
             for index, (w, l) in enumerate(sense)]
    nodes = ["vddio"] + [f"fill{index}" for index in range(1, len(fill))] + ["store"]
    lines += [f"XP_FILL{index + 1} {nodes[index + 1]} det_n {nodes[index]} vddio sg13_hv_pmos w={w:g}u l={l:g}u "
              "ng=1 m=1" for index, (w, l) in enumerate(fill)]
    lines += [f"XP_TRACK sense vdd store vddio sg13_hv_pmos w={track[0]:g}u l={track[1]:g}u ng=1 m=1",
              f"XC_STORE vddio store cap_cmim w={store:g}u l={store:g}u m=1"]
    if leak:
        lines.append(f"XP_LEAK sense vddio vddio vddio sg13_hv_pmos w={leak[0]:g}u l={leak[1]:g}u ng={leak[2]} m=1")
    return lines


def apply_sizing(text, sizing):
    """The subcircuit with the candidate's sized devices in place of the schematic's own."""
    kept = [line for line in text.splitlines() if not (line.split()[:1] and line.split()[0].startswith(SIZED))]
    end = kept.index(".ends vdd_detect")
    return "\n".join(kept[:end] + sized_lines(sizing) + kept[end:]) + "\n"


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
    return "\n".join([f"* {title}", spice.header(corner).rstrip(), f".include {LEVEL_UP.name}",
                      ".include vdd_detect.spice", f".param {settings}", LOAD, body, ".end"]) + "\n"


def run(job):
    """One deck in its own folder; a failed run or a missing or non-finite figure is an error."""
    key, corner, files, text, wanted = job
    folder = RUNS / key
    folder.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (folder / name).write_text(content)
    try:
        try:
            found = spice.figures(spice.run(text, folder, "detect"))
        except spice.SpiceError as error:
            # A slow fall that stops on its time step is run once more with steps ten times as short.
            finer = text.replace(f" steps={FALL_STEPS:g}", f" steps={10 * FALL_STEPS:g}")
            if "Timestep too small" not in str(error) or finer == text:
                raise
            found = {**spice.figures(spice.run(finer, folder, "detect")), "finer": 1.0}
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


def trip_job(key, point, files, ramp_us):
    text = deck("vdd_detect: vdd ramped slowly up and down", point, TRIP_BODY, {"ramp": ramp_us * 1e-6})
    return key, point, files, text, TRIP_FIGURES


def fall_job(key, point, files, fall, stop, long_up=False):
    params = {"rise": SLOW_RAMP_US * 1e-6, "fall": fall, "stop": stop, "hold": FALL_HOLD_MS * 1e-3,
              "steps": FALL_STEPS}
    text = deck(f"vdd_detect: vdd falls to {stop:g} V at {point.vdd:g} V per {fall:g} s", point,
                LONG_FALL_BODY if long_up else FALL_BODY, params)
    return key, point, files, text, FALL_FIGURES


def band_job(key, point, files, band, ramp):
    text = deck(f"vdd_detect: vddio ramped in {ramp:g} s with vdd held at {band:.3f} V", point, BAND_BODY,
                {"band": band, "ramp": ramp, "hold": BAND_HOLD_US * 1e-6})
    return key, point, files, text, BAND_FIGURES


def summary(rows):
    """Highest rise, lowest 20 ms fall and highest standing current with vdd up over (point, rise, fall, current,
    caught) rows, each with its point, and the points where a slow fall left det low."""
    rise = max(rows, key=lambda row: row[1])
    fall = min(rows, key=lambda row: row[2])
    current = max(rows, key=lambda row: row[3])
    return (rise[1], rise[0]), (fall[2], fall[0]), (current[3], current[0]), [row[0] for row in rows if not row[4]]


def margins(entry):
    """The rising trip's room under its aim and the 20 ms falling trip over its aim in V, and the standing current's
    room under its aim in pA."""
    (rise, _), (fall, _), (current, _), _ = entry
    return VDD_LOWEST - MARGIN_AIM - rise, fall - FALL_AIM, STANDING_AIM_PA - current


def meets_aims(entry):
    return min(margins(entry)) >= 0 and not entry[3]


def balance(entry):
    """The lesser of the falling trip's and the standing current's margins, each as a share of its aim."""
    _, fall, current = margins(entry)
    return min(fall / FALL_AIM, current / STANDING_AIM_PA)


def misses(entry):
    """The aims one candidate misses, in words."""
    (rise, rise_at), (fall, fall_at), (current, current_at), missed = entry
    found = []
    if rise > VDD_LOWEST - MARGIN_AIM:
        found.append(f"the rising trip is {rise:.3f} V at {rise_at}")
    if fall < FALL_AIM:
        found.append(f"the falling trip on the 20 ms fall is {fall:.3f} V at {fall_at}")
    if current > STANDING_AIM_PA:
        found.append(f"the standing current with vdd up is {current:.0f} pA at {current_at}")
    if missed:
        found.append(f"det is low after a slow fall at {', '.join(missed)}")
    return found


def pick(summaries):
    """Among the candidates that meet every aim, the one whose falling trip and standing current are furthest
    from their aims in the lesser of the two."""
    eligible = [name for name, entry in summaries.items() if meets_aims(entry)]
    if not eligible:
        return None
    return max(eligible, key=lambda name: balance(summaries[name]))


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


def describe(sizing):
    sense, fill, track, store, leak = sizing
    return (" + ".join(f"{w:g}/{l:g}" for w, l in sense), f"{len(fill)} x {fill[0][0]:g}/{fill[0][1]:g}",
            f"{track[0]:g}/{track[1]:g}", f"{store:g} x {store:g}",
            f"{leak[0]:g}/{leak[1]:g}, ng={leak[2]}" if leak else "none")


def trip_text(found):
    """The falling trip of a slow fall, or where det never passed half of vddio."""
    if found["trip_fall_v"] > 0:
        return f"{found['trip_fall_v']:.3f}"
    return "at 0 V" if found["det_end_pct"] > 50 else "none"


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
        raise SizingError(f"{SCHEMATIC.name} holds no candidate ({', '.join(describe(committed))})")
    locked = corners.load()
    points = locked + extra_points(locked)

    # Every run gets its own copy of bp_level_up, read once here, so that all runs see one version of
    # the shifter even while its schematic is being edited.
    shifter = LEVEL_UP.read_text()
    files = {name: {"vdd_detect.spice": schematic if name == held else apply_sizing(schematic, sizing),
                    LEVEL_UP.name: shifter} for name, sizing in CANDIDATES.items()}

    # every candidate on the 200 us ramps and the slow falls
    jobs = []
    for name in CANDIDATES:
        for point in points:
            jobs.append(trip_job(f"trip_{name}_{point.name}", point, files[name], SLOW_RAMP_US))
            jobs += [fall_job(f"fall_{label}_{name}_{point.name}", point, files[name], fall, stop)
                     for label, fall, stop in FALLS]
            jobs += [fall_job(f"long_{label}_{name}_{point.name}", point, files[name], fall, stop, long_up=True)
                     for label, fall, stop in FALLS]
    results = run_all(jobs)
    finer = [key for key, found in results.items() if "finer" in found]
    rows = {name: [(point.name, results[f"trip_{name}_{point.name}"]["trip_rise_v"],
                    results[f"fall_20ms_{name}_{point.name}"]["trip_fall_v"],
                    results[f"trip_{name}_{point.name}"]["on_pa"],
                    all(results[f"fall_{label}_{name}_{point.name}"]["det_end_pct"] >= HIGH_PCT
                        for label, _, _ in FALLS)) for point in points]
            for name in CANDIDATES}
    summaries = {name: summary(rows[name]) for name in CANDIDATES}
    missed_long = {name: [point.name for point in points
                          if any(results[f"long_{label}_{name}_{point.name}"]["det_end_pct"] < HIGH_PCT
                                 for label, _, _ in FALLS)] for name in CANDIDATES}
    picked = pick(summaries)
    if picked is not None and picked != held:
        raise SizingError(f"{SCHEMATIC.name} holds {held}, but {picked} is chosen; size the schematic as {picked}")
    chosen = held
    chosen_files = files[chosen]
    trip = {point.name: results[f"trip_{chosen}_{point.name}"] for point in points}
    falls = {(label, point.name): results[f"fall_{label}_{chosen}_{point.name}"]
             for label, _, _ in FALLS for point in points}
    longs = {(label, point.name): results[f"long_{label}_{chosen}_{point.name}"]
             for label, _, _ in FALLS for point in points}

    # the chosen sizing: half as fast, 1 us ramps, vddio ramps and the hysteresis band
    jobs = [trip_job(f"slower_{corner.name}", corner, chosen_files, 2 * SLOW_RAMP_US) for corner in locked]
    for point in points:
        params = {"ramp": FAST_RAMP_US * 1e-6, "t_up": STEP_START_S, "rest": STEP_REST_S, "io_ramp": STEP_IO_RAMP_S}
        jobs.append((f"step_{point.name}", point, chosen_files,
                     deck("vdd_detect: vdd ramped up and down in 1 us", point, STEP_BODY, params), STEP_FIGURES))
        for label, ramp in POWERUP_RAMPS:
            jobs.append((f"powerup_{label}_{point.name}", point, chosen_files,
                         deck(f"vdd_detect: vddio ramped in {label} with vdd at 0 V", point, POWERUP_BODY,
                              {"ramp": ramp}), POWERUP_FIGURES))
        band = BAND_SHARE * trip[point.name]["trip_rise_v"]
        jobs += [band_job(f"band_{label}_{point.name}", point, chosen_files, band, ramp)
                 for label, ramp in BAND_RAMPS]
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
        for label, _, _ in FALLS:
            for kind, found in (("", falls[label, point.name]), ("long-up ", longs[label, point.name])):
                if found["det_on_pct"] > LOW_PCT:
                    problems.append(f"{where}: det at {found['det_on_pct']:.1f} % with vdd up before the "
                                    f"{kind}{label} fall")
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
            for figure in ("half_end", "high_end", "reset_end", "ready_end"):
                if powerup[figure] <= 0:
                    problems.append(f"{where}, {label} vddio ramp: {figure[:-4]} condition not met at the end")
    for corner in locked:
        slower = results[f"slower_{corner.name}"]
        moves[corner.name] = 1000 * max(abs(slower["trip_rise_v"] - trip[corner.name]["trip_rise_v"]),
                                        abs(slower["trip_fall_v"] - trip[corner.name]["trip_fall_v"]))
    if problems:
        raise SizingError("; ".join(problems))

    (rise, rise_at), (fall, fall_at), (current, current_at), _ = summaries[chosen]
    idle = max(points, key=lambda point: trip[point.name]["idle_pa"])
    leak = CANDIDATES[chosen][4]
    leak_text = f"{leak[0]:g}/{leak[1]:g} um, ng={leak[2]}" if leak else "none"
    sizes = describe(CANDIDATES[chosen])
    lowest = {label: min(points, key=lambda point: falls[label, point.name]["trip_fall_v"]) for label, _, _ in FALLS}
    highest = {label: max(points, key=lambda point: falls[label, point.name]["trip_fall_v"])
               for label, _, _ in FALLS}
    ramp_low = min(points, key=lambda point: trip[point.name]["trip_fall_v"])
    ramp_high = max(points, key=lambda point: trip[point.name]["trip_fall_v"])
    band_low = {label: [point.name for point in points
                        if results[f"band_{label}_{point.name}"]["det_end_pct"] < 50] for label, _ in BAND_RAMPS}

    lines = ["# made by: python scripts/size_vdd_detect.py --write", "",
             "## Design", "",
             "XN_SENSE1 and XN_SENSE2, in series with vdd on their gates, pull sense down while vdd is up. det_n is "
             "sense inverted by a stage skewed to a low trip, and det is det_n inverted. While vdd is missing det_n "
             f"is low, so the fill PMOS ({sizes[1]} um) charges the store node and, through XP_TRACK "
             f"({sizes[2]} um) with vdd on its gate, holds sense at vddio. Once vdd is up, det_n is high and the "
             "fill PMOS is off. The store node then leaks down through XP_TRACK to a level set by the leakage of "
             "the two (store in the table of falls after a long time with vdd up), and every path from vddio to "
             "vss passes an off device. The detector draws leakage only, in either state.", "",
             f"XP_LEAK ({leak_text}) runs from vddio into sense with its gate on vddio, "
             "so it is off in both states and only leaks. With vdd up its leakage flows through the sense pair and "
             "is most of the standing current at 125 C. With vdd near 0 V the sense pair is off as well, and "
             "XP_LEAK leaks more than the two stacked sense devices, so sense can only settle at vddio. Without "
             "it the detector has a second stable state there, with sense held low by the sense pair's own "
             "leakage, and a vdd that falls slowly enough is never caught (the no_leak row below).", "",
             "The falling trip is set by leakage and by the rate of the fall. As vdd falls, XP_TRACK passes the "
             "charge of XC_STORE (a MIM from vddio to store) into sense at about XC_STORE times the slew of vdd, "
             "and XP_LEAK adds its leakage. det_n falls once these together overtake the sense pair's "
             "subthreshold current, and the fill PMOS then latches the vdd-missing state. On a fast fall the "
             "stored charge wins early. On a slow fall only the leakage is left, and the trip is the vdd at which "
             "the sense pair leaks less than XP_LEAK. Over the points run here it lies between "
             f"{trip[ramp_low.name]['trip_fall_v']:.3f} V "
             f"({ramp_low.name}) and {trip[ramp_high.name]['trip_fall_v']:.3f} V ({ramp_high.name}) on a "
             f"{SLOW_RAMP_US} us fall, and between {falls['200ms', lowest['200ms'].name]['trip_fall_v']:.3f} V "
             f"({lowest['200ms'].name}) and {falls['200ms', highest['200ms'].name]['trip_fall_v']:.3f} V "
             f"({highest['200ms'].name}) on a 200 ms fall. These figures hold for a fall soon after a power-up. "
             "After a long time with vdd up the store node can hold too little charge to help, which the "
             "section on that case shows. On the rising side the sense pair must beat the fill PMOS, XP_TRACK "
             "and XP_LEAK, as in a ratioed detector.", "",
             "XP_CAP couples sense to vddio and XC_DET, an 18 by 18 um MIM, couples det to vddio, so that a "
             "vddio ramp with vdd at 0 V finds det high and det_n low before any transistor conducts. XC_STORE "
             "does the same for the store node.", "",
             "Between the falling and the rising trip the detector has two stable states, which is what its "
             "hysteresis means. A vdd held inside that band while vddio comes up can leave det low, and the pad "
             "then drives with vdd partway up. The section on the hysteresis band below shows where this happens.",
             "",
             "## Study", "",
             f"We ran schematic simulations of {SCHEMATIC.relative_to(ROOT)} at the {len(locked)} locked corners "
             f"and {len(points) - len(locked)} more points that put vddio at {BUS_ENDS[0]:g} and {BUS_ENDS[1]:g} V "
             f"at {TEMPERATURES[0]} and {TEMPERATURES[1]} C for every process (vdd at the process's corner value). "
             "det is loaded by the rst inputs of two bp_level_up from "
             f"{LEVEL_UP.relative_to(ROOT)} with a at 0 V and by the gates of XN_HOLD (2/0.45 um NMOS), XN_NPRE "
             "(8/0.45 um NMOS, ng=2) and XP_PPRE (8/0.45 um PMOS, ng=2, on det_n), as in the pad. The detector's "
             "vddio current is measured on its own supply pin.", "",
             "A trip point is the vdd at which det crosses half of vddio. On the ramps vdd goes from 0 V to the "
             f"corner's vdd in {SLOW_RAMP_US} us and back down (rise and fall). vddio rises in {VDDIO_SETTLE_US} us "
             "first, because with vdd at 0 V the operating point can find either state, and there are 20 us of "
             "rest before, between and after the vdd ramps. The slow falls start from the same rise and fall "
             "from the corner's vdd to 0 V in 20 ms and in 200 ms, and at the 200 ms rate to 0.1 V, where vdd "
             f"stops. Each is followed by a hold of {FALL_HOLD_MS} ms at its final vdd, and det must be over "
             f"{HIGH_PCT} % of vddio at the end of the hold.", "",
             "| Aim, at every point | Limit |", "|---|---|",
             f"| Rising trip | at most {VDD_LOWEST - MARGIN_AIM:.2f} V ({MARGIN_AIM:g} V under {VDD_LOWEST:g} V) |",
             f"| Falling trip on the 20 ms fall | at least {FALL_AIM:g} V |",
             f"| det after every slow fall and hold | over {HIGH_PCT} % of vddio |",
             f"| Standing current with vdd up | at most {STANDING_AIM_PA / 1000:g} nA |", "",
             "A wider XP_LEAK raises the falling trip on slow falls and costs standing current with vdd up. Among "
             "the candidates that meet every aim we choose the one whose falling trip and standing current keep "
             "the most room to their aims, taking the lesser of the two margins as a share of its aim.", "",
             "## Candidates", "",
             f"Every candidate has the same sense pair ({sizes[0]}), fill ({sizes[1]}), XP_TRACK ({sizes[2]}), "
             f"XC_STORE ({sizes[3]}), XP_CAP, det_n and det inverters and XC_DET, and differs only in XP_LEAK. W/L in "
             "um. Fall is the lowest falling trip on the 20 ms fall, and I the highest standing current with vdd "
             "up. Missed lists the points where det was not high after some slow fall, and Missed long up the "
             "same for the falls after a long time with vdd up, which the aims leave out (see below).", "",
             "| Candidate | XP_LEAK | Highest rise V | at | Lowest fall V | at | Highest I pA | at | Missed | "
             "Aims | Missed long up |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, sizing in CANDIDATES.items():
        entry = summaries[name]
        (c_rise, c_rise_at), (c_fall, c_fall_at), (c_current, c_current_at), missed = entry
        lines.append(f"| {name} | {describe(sizing)[4]} | {c_rise:.3f} | {c_rise_at} | {c_fall:.3f} | {c_fall_at} | "
                     f"{c_current:.0f} | {c_current_at} | {', '.join(missed) or 'none'} | "
                     f"{'met' if meets_aims(entry) else 'missed'} | {', '.join(missed_long[name]) or 'none'} |")
    if picked is None:
        standing = [(trip[point.name]["on_pa"], point.name) for point in points
                    if trip[point.name]["on_pa"] > STANDING_AIM_PA]
        lines += ["", f"No candidate meets every aim, so the study goes on with {chosen}, which the schematic "
                  f"holds (XP_LEAK {leak_text}). For it, "
                  f"{' and '.join(misses(summaries[chosen]))}. The standing current is over "
                  f"{STANDING_AIM_PA / 1000:g} nA at " + ", ".join(f"{name} ({value:.0f} pA)" for value, name in
                                                                 sorted(standing, reverse=True)) + ". "
                  "The falling trip on a slow fall and the standing current are tied together, because XP_LEAK "
                  "sees the same bias in both (gate and source at vddio, drain near 0 V). With vdd up its "
                  "leakage flows through the sense pair, and on a slow fall det trips where the sense pair's "
                  "leakage drops under it. Among the candidates a narrower leaker lowers both, and none that "
                  "catches every slow fall stays under the current aim, so XP_LEAK's width alone cannot meet "
                  "the two aims together.", ""]
    else:
        lines += ["", f"Chosen: {chosen}, which the schematic holds (XP_LEAK {leak_text}).", ""]
    lines += [f"Its highest rising trip is {rise:.3f} V ({rise_at}), its lowest falling trip on the 20 ms fall "
              f"{fall:.3f} V ({fall_at}) and its highest standing current with vdd up {current:.0f} pA "
              f"({current_at}).", ""]
    lines += ["## Trip points and standing current", "",
              "Standing current is the mean vddio current of the detector over the last 5 us of rest with vdd at "
              "0 V and with vdd at the corner's value. Slower is the largest move of either trip point with the "
              f"ramp twice as slow ({2 * SLOW_RAMP_US} us), run at the locked corners only. On the {SLOW_RAMP_US} us "
              f"ramps det is under {LOW_PCT} % of vddio with vdd up and over {HIGH_PCT} % with vdd back at 0 V at "
              "every point.", "",
              "| Point | Rise V | Fall V | Hyst mV | I at vdd 0 V pA | I at vdd on pA | Slower mV |",
              "|---|---|---|---|---|---|---|"]
    for point in points:
        found = trip[point.name]
        slower = f"{moves[point.name]:.1f}" if point.name in moves else "not run"
        lines.append(f"| {point.name} | {found['trip_rise_v']:.3f} | {found['trip_fall_v']:.3f} | "
                     f"{1000 * (found['trip_rise_v'] - found['trip_fall_v']):.0f} | {found['idle_pa']:.0f} | "
                     f"{found['on_pa']:.0f} | {slower} |")
    slowest = max(moves, key=moves.get)
    lines += ["", f"With vdd on the detector draws at most {current:.0f} pA ({current_at}), and with vdd at 0 V at "
              f"most {trip[idle.name]['idle_pa']:.0f} pA ({idle.name}). Both are leakage of off devices. A ramp "
              f"twice as slow moves a trip point by at most {moves[slowest]:.0f} mV ({slowest}), nearly all of it "
              "in the falling trip.", "",
              "## Slow vdd falls", "",
              "vdd falls from the corner's value with vddio up. The trip is the vdd at which det passes half of "
              f"vddio, and det is its level at the end of the {FALL_HOLD_MS} ms hold in % of vddio. On the fall "
              "that stops at 0.1 V a trip of 0.100 V means det rose during the hold.", "",
              "| Point | 20 ms trip V | det % | 200 ms trip V | det % | to 0.1 V trip V | det % |",
              "|---|---|---|---|---|---|---|"]
    for point in points:
        cells = [f"{trip_text(falls[label, point.name])} | {falls[label, point.name]['det_end_pct']:.1f}"
                 for label, _, _ in FALLS]
        lines.append(f"| {point.name} | {' | '.join(cells)} |")
    worst_end = min(((falls[label, point.name]["det_end_pct"], point.name, label)
                     for label, _, _ in FALLS for point in points))
    lines += ["", f"The lowest trips are {falls['20ms', lowest['20ms'].name]['trip_fall_v']:.3f} V on the 20 ms "
              f"fall ({lowest['20ms'].name}), {falls['200ms', lowest['200ms'].name]['trip_fall_v']:.3f} V on the "
              f"200 ms fall ({lowest['200ms'].name}) and "
              f"{falls['200ms_to_0p1V', lowest['200ms_to_0p1V'].name]['trip_fall_v']:.3f} V on the fall to 0.1 V "
              f"({lowest['200ms_to_0p1V'].name}). At the end of every hold det is at least {worst_end[0]:.1f} % "
              f"of vddio ({worst_end[1]}, {worst_end[2]}).", "",
              "## Slow vdd falls after a long time with vdd up", "",
              "The falls above start 20 us after vdd came up, while XC_STORE still holds the charge of the "
              "power-up. After a long time with vdd up the store node leaks to its own level, and these runs "
              "start from that operating point instead (store is its voltage then). The falls and the hold are "
              "the same as above.", "",
              "| Point | store V | 20 ms trip V | det % | 200 ms trip V | det % | to 0.1 V trip V | det % |",
              "|---|---|---|---|---|---|---|---|"]
    for point in points:
        cells = [f"{trip_text(longs[label, point.name])} | {longs[label, point.name]['det_end_pct']:.1f}"
                 for label, _, _ in FALLS]
        lines.append(f"| {point.name} | {longs[FALLS[0][0], point.name]['store_v']:.3f} | {' | '.join(cells)} |")
    long_low = missed_long[chosen]
    lines += [""]
    if long_low:
        lines += [f"After a long time with vdd up, det is still low at the end of some hold at {len(long_low)} of "
                  f"{len(points)} points ({', '.join(long_low)}). Where the store node has leaked to about vdd "
                  "or below, XP_TRACK has no charge to hand over, and only XP_LEAK's leakage is left to lift "
                  "sense. At these points that takes longer than the hold, and no leaker width among the "
                  "candidates changes the list. The aims above are therefore met only for a vdd that falls soon "
                  "after a power-up. This case is open and needs a change of the detector beyond XP_LEAK.", ""]
    stuck = [point for point in points if point.name in long_low]
    halves = [abs(longs[FALLS[0][0], point.name]["store_v"] - point.vddio / 2) < 0.01 for point in stuck]
    if stuck and all(halves):
        lines += ["At each of these points the store node's operating point is half of vddio to within 10 mV, "
                  "which is how two equal conductances across the off fill PMOS and XP_TRACK would divide it. "
                  "There their own leakage lies under ngspice's conductance floor, so these runs show the "
                  "simulator rather than the circuit. In the circuit the fill PMOS, at zero gate bias, leaks "
                  "more than XP_TRACK, whose gate on vdd is above store, until store is about a threshold above "
                  "vdd. No run here shows that level, so the case stays open.", ""]
    caught = [(longs["20ms", point.name]["trip_fall_v"], point.name) for point in points
              if longs["20ms", point.name]["trip_fall_v"] > 0]
    if caught:
        lines += [f"Where det does rise on the 20 ms fall after a long time with vdd up, the lowest trip is "
                  f"{min(caught)[0]:.3f} V ({min(caught)[1]}).", ""]
    else:
        lines += ["After a long time with vdd up det is high at the end of every hold as well.", ""]
    lines += ["## vdd held inside the hysteresis band", "",
              f"vdd is held at {BAND_SHARE:g} times the point's rising trip from the {SLOW_RAMP_US} us ramp, inside "
              "the band where both states are stable, while vddio rises from 0 V in 10 us and in 1 ms. det is its "
              f"level {BAND_HOLD_US} us after the ramp, in % of vddio. A low det here is not a failure of the "
              "detector but the state that its hysteresis allows: which state a vddio ramp finds depends on the "
              "ramp, and with det low the pad drives although vdd is below the rising trip.", "",
              "| Point | vdd V | det % after 10 us | det % after 1 ms |", "|---|---|---|---|"]
    for point in points:
        band = BAND_SHARE * trip[point.name]["trip_rise_v"]
        cells = [f"{results[f'band_{label}_{point.name}']['det_end_pct']:.1f}" for label, _ in BAND_RAMPS]
        lines.append(f"| {point.name} | {band:.3f} | {' | '.join(cells)} |")
    lines.append("")
    for label, _ in BAND_RAMPS:
        low = band_low[label]
        ramp_text = label.replace("us", " us").replace("ms", " ms")
        if len(low) == len(points):
            lines.append(f"With the {ramp_text} vddio ramp det ends low at every point.")
        else:
            lines.append(f"With the {ramp_text} vddio ramp det ends low at {len(low)} of {len(points)} points"
                         + (f" ({', '.join(low)})." if low else "."))
    lines += ["", "## 1 us vdd ramps", "",
              f"vddio rises in {1e6 * STEP_IO_RAMP_S:g} us, then vdd rises from 0 V to the corner's value in "
              f"{FAST_RAMP_US} us, rests {1e6 * STEP_REST_S:g} us and falls back in {FAST_RAMP_US} us. Lead is the "
              f"time by which det is under {LOW_PCT} % of vddio before vdd reaches {VDD_LOWEST:g} V. The delays run "
              "from vdd passing the point's slow-ramp trip to det at half of vddio. A falling vdd this fast "
              "draws far more current from XC_STORE than the slow ramp, so det mostly rises before vdd is down to "
              "the slow-ramp trip and the rise delay is negative. Held is the time from vdd "
              f"falling through {VDD_LOWEST:g} V to det over {HIGH_PCT} % of vddio, during which rst still leaves "
              "the shifters free.", "",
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
              "vddio rises from 0 V to the point's value in 100 ns, 10 us and 1 ms. Each figure is the vddio in V "
              "from which a condition holds to the end of the run: det over half of vddio (first: where it is "
              f"first met), det over {HIGH_PCT} % of vddio, det_n under {LOW_PCT} % of vddio, and both bp_level_up "
              f"in reset with y under {LOW_PCT} % and y_n over {HIGH_PCT} % of vddio. Every condition holds at the "
              "end of every run. The peaks are the highest det_n and the highest y of either shifter.", "",
              "| Point | Ramp | det half first | det half | det high | det_n low | reset | det_n peak mV | "
              "y peak mV |",
              "|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        for label, _ in POWERUP_RAMPS:
            found = results[f"powerup_{label}_{point.name}"]
            lines.append(f"| {point.name} | {label} | {found['half_first_v']:.3f} | {found['half_from_v']:.3f} | "
                         f"{found['high_from_v']:.3f} | {found['ready_from_v']:.3f} | {found['reset_from_v']:.3f} | "
                         f"{found['det_n_peak_mv']:.0f} | {found['y_peak_mv']:.0f} |")
    worst = {figure: max(((results[f"powerup_{label}_{point.name}"][figure], point.name, label)
                          for point in points for label, _ in POWERUP_RAMPS))
             for figure in ("half_from_v", "high_from_v", "ready_from_v", "reset_from_v", "det_n_peak_mv",
                            "y_peak_mv")}
    lines += ["", f"At worst det stays over half of vddio from {worst['half_from_v'][0]:.3f} V of vddio "
              f"({worst['half_from_v'][1]}, {worst['half_from_v'][2]}) and over {HIGH_PCT} % from "
              f"{worst['high_from_v'][0]:.3f} V ({worst['high_from_v'][1]}, {worst['high_from_v'][2]}). det_n "
              f"stays under {LOW_PCT} % from {worst['ready_from_v'][0]:.3f} V ({worst['ready_from_v'][1]}, "
              f"{worst['ready_from_v'][2]}) and peaks at {worst['det_n_peak_mv'][0]:.0f} mV "
              f"({worst['det_n_peak_mv'][1]}, {worst['det_n_peak_mv'][2]}), and both "
              f"shifters are in reset from {worst['reset_from_v'][0]:.3f} V ({worst['reset_from_v'][1]}, "
              f"{worst['reset_from_v'][2]}). y peaks at {worst['y_peak_mv'][0]:.0f} mV "
              f"({worst['y_peak_mv'][1]}, {worst['y_peak_mv'][2]}).", ""]
    early = [f"{point.name} ({label})" for point in points for label, _ in POWERUP_RAMPS
             if results[f"powerup_{label}_{point.name}"]["half_first_v"]
             < results[f"powerup_{label}_{point.name}"]["half_from_v"] - 0.05]
    if early:
        lines += [f"At {', '.join(early)} det first passes half of vddio through XC_DET and then sags below it "
                  "while the sense pair leaks more than XP_CAP, XP_LEAK and the fill PMOS carry.", ""]
    finer_text = (f" Slow falls that stopped on their time step and were run again with steps ten times as short: "
                  f"{', '.join(finer)}." if finer else "")
    lines += ["## Runs", "",
              f"{len(CANDIDATES) * len(points)} runs of the {SLOW_RAMP_US} us ramps and "
              f"{2 * len(CANDIDATES) * len(points) * len(FALLS)} slow falls of the candidates, {len(locked)} runs with "
              f"the ramp twice as slow, {len(points)} runs of the 1 us ramps, {len(points) * len(POWERUP_RAMPS)} "
              f"vddio ramps with vdd at 0 V and {len(points) * len(BAND_RAMPS)} in the hysteresis band, on "
              f"{WORKERS} workers with one ngspice thread each, every run in its own folder under "
              f"{RUNS.relative_to(ROOT)}. Not run: mismatch, extraction, the pad around the detector and its "
              "output pair, vdd falls slower than 200 ms or stopping at other levels than 0.1 V, and the "
              "detector's own upset and leakage under total dose." + finer_text]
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
