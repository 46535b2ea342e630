"""Schematic sizing of the output pair of bp_pad_out_standard, both gates swinging 0 to vddio."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, corners, spice  # noqa: E402

REPORT = ROOT / "doc/reports/output_pair_sizing.txt"
RUNS = ROOT / "build/size_output_pair"
WORKERS = 2

FINGER_UM = 5.0
LENGTH_UM = 0.6
LOAD_MA = 3.0
DROP_LIMIT_V = 0.4
NMOS_BANK = 40
PMOS_BANK = 100

FACTORS = (1.0, 1.5, 2.0)
RECOMMENDED = 1.5
LOADS = ("30p", "50p")
TIMING_CORNERS = ("typ_1p20V_3p30V_25C", "typ_1p20V_1p60V_25C", "slow_1p08V_1p60V_125C", "ss_1p08V_3p60V_125C")

# gate edge times in ns, in the order ng off, pg on (pad rises), pg off, ng on (pad falls)
EDGE_NS = 0.5
NG_OFF_NS = 2
PG_ON_NS = 5
SETTLE_NS = 120
PG_OFF_NS = PG_ON_NS + SETTLE_NS
NG_ON_NS = PG_OFF_NS + 3
END_NS = NG_ON_NS + SETTLE_NS
SETTLED_PCT = 1.0

KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
MODEL_PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
EPSILON_OX = 3.9 * 8.854e-12
KIT_PAD = "sg13g2_IOPadOut30mA"
TIMING_FIGURES = ("tplh_ns", "tphl_ns", "tr_ns", "tf_ns", "cg_p_pf", "cg_n_pf", "pad_high_pct", "pad_low_pct")


class SizingError(Exception):
    pass


def device(name, kind, drain, gate, source, fingers):
    body = "vss" if kind == "nmos" else "vddio"
    return (f"{name} {drain} {gate} {source} {body} sg13_hv_{kind} "
            f"w={fingers * FINGER_UM:g}u l={LENGTH_UM:g}u ng={fingers} m=1")


def supplies(corner):
    return [spice.header(corner).rstrip(), "vvss vss 0 0", "vvddio vddio 0 {vddio}"]


def bank_deck(corner):
    """Each device at every finger count with the drain 0.4 V from its rail, and one finger of each in saturation."""
    lines = ["* output pair banks at 0.4 V from each rail", *supplies(corner),
             f"vlow low 0 {DROP_LIMIT_V:g}", f"vhigh high 0 {{vddio-{DROP_LIMIT_V:g}}}"]
    for fingers in range(1, NMOS_BANK + 1):
        lines += [f"vmn{fingers} low dn{fingers} 0",
                  device(f"XN{fingers}", "nmos", f"dn{fingers}", "vddio", "vss", fingers)]
    for fingers in range(1, PMOS_BANK + 1):
        lines += [f"vmp{fingers} dp{fingers} high 0",
                  device(f"XP{fingers}", "pmos", f"dp{fingers}", "vss", "vddio", fingers)]
    lines += ["vsn vddio dsn 0", device("XSN", "nmos", "dsn", "vddio", "vss", 1),
              "vsp dsp vss 0", device("XSP", "pmos", "dsp", "vss", "vddio", 1)]
    lines += [".control", "op", "let isat_n = i(vsn)", "print isat_n", "let isat_p = i(vsp)", "print isat_p"]
    for fingers in range(1, NMOS_BANK + 1):
        lines += [f"let in{fingers} = i(vmn{fingers})", f"print in{fingers}"]
    for fingers in range(1, PMOS_BANK + 1):
        lines += [f"let ip{fingers} = i(vmp{fingers})", f"print ip{fingers}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(corner, nmos_counts, pmos_counts):
    """VOL and vddio minus VOH at 3 mA for the given finger counts."""
    lines = ["* output pair at 3 mA", *supplies(corner)]
    for fingers in nmos_counts:
        lines += [f"isn{fingers} vddio cn{fingers} {LOAD_MA:g}m",
                  device(f"XN{fingers}", "nmos", f"cn{fingers}", "vddio", "vss", fingers)]
    for fingers in pmos_counts:
        lines += [f"isp{fingers} cp{fingers} vss {LOAD_MA:g}m",
                  device(f"XP{fingers}", "pmos", f"cp{fingers}", "vss", "vddio", fingers)]
    lines += [".control", "op"]
    for fingers in nmos_counts:
        lines += [f"let vol{fingers} = v(cn{fingers})", f"print vol{fingers}"]
    for fingers in pmos_counts:
        lines += [f"let drop{fingers} = v(vddio) - v(cp{fingers})", f"print drop{fingers}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(corner, nmos_fingers, pmos_fingers, load):
    """Both pad edges into one load, each from an ideal gate edge with the other device held off."""
    def ns(value):
        return f"{value:g}n"

    pg = (f"vpg pg 0 pwl(0 {{vddio}} {ns(PG_ON_NS)} {{vddio}} {ns(PG_ON_NS + EDGE_NS)} 0 "
          f"{ns(PG_OFF_NS)} 0 {ns(PG_OFF_NS + EDGE_NS)} {{vddio}})")
    ng = (f"vng ng 0 pwl(0 {{vddio}} {ns(NG_OFF_NS)} {{vddio}} {ns(NG_OFF_NS + EDGE_NS)} 0 "
          f"{ns(NG_ON_NS)} 0 {ns(NG_ON_NS + EDGE_NS)} {{vddio}})")
    lines = ["* output pair edges into a pad load", *supplies(corner), pg, ng,
             device("XP", "pmos", "pad", "pg", "vddio", pmos_fingers),
             device("XN", "nmos", "pad", "ng", "vss", nmos_fingers),
             f"cload pad vss {load}",
             ".option method=gear",
             f".tran 10p {ns(END_NS)} 0 100p",
             ".meas tran tplh trig v(pg) val={vddio/2} fall=1 targ v(pad) val={vddio/2} rise=1",
             ".meas tran tphl trig v(ng) val={vddio/2} rise=1 targ v(pad) val={vddio/2} fall=1",
             ".meas tran tr trig v(pad) val={0.1*vddio} rise=1 targ v(pad) val={0.9*vddio} rise=1",
             ".meas tran tf trig v(pad) val={0.9*vddio} fall=1 targ v(pad) val={0.1*vddio} fall=1",
             f".meas tran q_pg integ i(vpg) from={ns(PG_ON_NS)} to={ns(PG_OFF_NS)}",
             f".meas tran q_ng integ i(vng) from={ns(NG_ON_NS)} to={ns(END_NS)}",
             f".meas tran pad_high find v(pad) at={ns(PG_OFF_NS)}",
             f".meas tran pad_low find v(pad) at={ns(END_NS)}",
             ".meas tran tplh_ns param={tplh*1e9}",
             ".meas tran tphl_ns param={tphl*1e9}",
             ".meas tran tr_ns param={tr*1e9}",
             ".meas tran tf_ns param={tf*1e9}",
             ".meas tran cg_p_pf param={1e12*q_pg/vddio}",
             ".meas tran cg_n_pf param={-1e12*q_ng/vddio}",
             ".meas tran pad_high_pct param={100*pad_high/vddio}",
             ".meas tran pad_low_pct param={100*pad_low/vddio}",
             ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    key, text, wanted = job
    try:
        found = spice.figures(spice.run(text, RUNS / key, "pair"))
    except spice.SpiceError as error:
        return key, None, str(error)
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        return key, None, f"{key}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}"
    return key, found, None


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(run, jobs))
    failures = [problem for _, _, problem in outcomes if problem]
    if failures:
        raise SizingError("; ".join(failures))
    return {key: found for key, found, _ in outcomes}


def least_fingers(currents, prefix, bank, where):
    """The fewest fingers that carry the load current at 0.4 V; currents must rise with width."""
    values = [currents[f"{prefix}{fingers}"] for fingers in range(1, bank + 1)]
    if values[0] <= 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SizingError(f"{where}: {prefix} bank currents do not rise with width")
    for fingers, current in enumerate(values, start=1):
        if current >= LOAD_MA * 1e-3:
            return fingers
    raise SizingError(f"{where}: {bank} fingers ({bank * FINGER_UM:g} um) carry only "
                      f"{values[-1] * 1e3:.2f} mA at {DROP_LIMIT_V:g} V, under {LOAD_MA:g} mA")


def worst(rows, key):
    """The row with the greatest value of key; the first such row on a tie."""
    return max(rows, key=key)


def candidates(nmos_least, pmos_least):
    return [(factor, math.ceil(factor * nmos_least - 1e-9), math.ceil(factor * pmos_least - 1e-9))
            for factor in FACTORS]


def kit_pair(root):
    """Fingers, finger width and length of each output device of the kit's 30 mA pad, read from its netlist."""
    path = root / KIT_NETLIST
    if not path.is_file():
        raise SizingError(f"no kit IO netlist at {path}")
    subckts = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", path.read_text(), re.M | re.S | re.I):
        subckts[match[1]] = match[3].splitlines()
    if KIT_PAD not in subckts:
        raise SizingError(f"{path}: no subckt {KIT_PAD}")

    pair = {}
    for instance, role, kind in (("Xnclamp", "ngate", "nmos"), ("Xpclamp", "pgate", "pmos")):
        line = next((line for line in subckts[KIT_PAD] if line.split()[:1] == [instance]), None)
        if line is None or line.split()[4] != role:
            raise SizingError(f"{path}: {KIT_PAD} has no {instance} on {role}")
        clamp = line.split()[-1]
        sizes = []
        for device_line in subckts.get(clamp, []):
            fields = device_line.split()
            if len(fields) > 5 and fields[5] == f"sg13_hv_{kind}" and fields[2] == "gate":
                width = re.search(r"\bw=([0-9.]+)um\b", device_line)
                length = re.search(r"\bl=([0-9.]+)um\b", device_line)
                if not width or not length:
                    raise SizingError(f"{path}: no w= or l= in um on: {device_line}")
                sizes.append((float(width[1]), float(length[1])))
        if not sizes or len(set(sizes)) != 1:
            raise SizingError(f"{path}: {clamp} has no single finger size on its gate ({sorted(set(sizes))})")
        pair[kind] = (len(sizes), *sizes[0])
    return pair


def oxide_thickness(root):
    """Nominal gate oxide of each sg13_hv device, from the kit's model parameters."""
    path = root / MODEL_PARAMETERS
    if not path.is_file():
        raise SizingError(f"no kit model parameters at {path}")
    found = {}
    for value, kind in re.findall(r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_(nmos|pmos)_toxo'", path.read_text()):
        found.setdefault(kind, set()).add(float(value))
    for kind in ("nmos", "pmos"):
        if len(found.get(kind, ())) != 1:
            raise SizingError(f"{path}: no single toxo for sg13_hv_{kind} ({sorted(found.get(kind, ()))})")
    return {kind: values.pop() for kind, values in found.items()}


def farads(load):
    match = re.fullmatch(r"([0-9.]+)p", load)
    if not match:
        raise SizingError(f"load {load} is not in pF")
    return float(match[1]) * 1e-12


def hand_estimates(corner, found_bank, nmos, pmos, load, oxide):
    """50 % delays as C times half the swing over the saturation current, and gate capacitance as W L Cox."""
    area = LENGTH_UM * FINGER_UM * 1e-12
    return {"tphl_ns": 1e9 * farads(load) * corner.vddio / 2 / (nmos * found_bank["isat_n"]),
            "tplh_ns": 1e9 * farads(load) * corner.vddio / 2 / (pmos * found_bank["isat_p"]),
            "cg_n_pf": 1e12 * nmos * area * EPSILON_OX / oxide["nmos"],
            "cg_p_pf": 1e12 * pmos * area * EPSILON_OX / oxide["pmos"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"also write {REPORT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    locked = corners.load()
    timing = [corners.find(name) for name in TIMING_CORNERS]
    kit = kit_pair(spice.pdk_root())
    oxide = oxide_thickness(spice.pdk_root())

    # least widths at every corner
    bank_names = ["isat_n", "isat_p"] + [f"in{n}" for n in range(1, NMOS_BANK + 1)] + \
        [f"ip{n}" for n in range(1, PMOS_BANK + 1)]
    banks = run_all([(f"bank_{corner.name}", bank_deck(corner), bank_names) for corner in locked])
    banks = {name[len("bank_"):]: found for name, found in banks.items()}
    for name, found in banks.items():
        if found["isat_n"] <= 0 or found["isat_p"] <= 0:
            raise SizingError(f"{name}: saturation current is not positive")
    least = {corner.name: (least_fingers(banks[corner.name], "in", NMOS_BANK, corner.name),
                           least_fingers(banks[corner.name], "ip", PMOS_BANK, corner.name))
             for corner in locked}
    nmos_least = max(n for n, _ in least.values())
    pmos_least = max(p for _, p in least.values())
    sizes = candidates(nmos_least, pmos_least)
    nmos_counts = sorted({n for n in [nmos_least - 1] + [n for _, n, _ in sizes] if n > 0})
    pmos_counts = sorted({p for p in [pmos_least - 1] + [p for _, _, p in sizes] if p > 0})

    # 3 mA checks and edges
    load_names = [f"vol{n}" for n in nmos_counts] + [f"drop{p}" for p in pmos_counts]
    jobs = [(f"load_{corner.name}", load_deck(corner, nmos_counts, pmos_counts), load_names) for corner in locked]
    for corner in timing:
        for factor, nmos, pmos in sizes:
            for load in LOADS:
                jobs.append((f"edge_{corner.name}_n{nmos}_p{pmos}_{load}", edge_deck(corner, nmos, pmos, load),
                             TIMING_FIGURES))
    results = run_all(jobs)

    # the 3 mA runs must agree with the banks on every finger count
    drops = {}
    for corner in locked:
        found = results[f"load_{corner.name}"]
        for prefix, figure, counts in (("in", "vol", nmos_counts), ("ip", "drop", pmos_counts)):
            for fingers in counts:
                drops[(corner.name, figure, fingers)] = found[f"{figure}{fingers}"]
                if fingers > (NMOS_BANK if prefix == "in" else PMOS_BANK):
                    continue
                meets_bank = banks[corner.name][f"{prefix}{fingers}"] >= LOAD_MA * 1e-3
                meets_load = found[f"{figure}{fingers}"] <= DROP_LIMIT_V
                if meets_bank != meets_load:
                    raise SizingError(f"{corner.name}: {figure} at {fingers} fingers disagrees with the bank")
    nmos_worst = worst(locked, key=lambda corner: drops[(corner.name, "vol", nmos_least)]).name
    pmos_worst = worst(locked, key=lambda corner: drops[(corner.name, "drop", pmos_least)]).name

    edges = {}
    for corner in timing:
        for factor, nmos, pmos in sizes:
            for load in LOADS:
                where = f"{corner.name}, {nmos}/{pmos} fingers, {load}"
                found = results[f"edge_{corner.name}_n{nmos}_p{pmos}_{load}"]
                if found["pad_high_pct"] < 100 - SETTLED_PCT or found["pad_low_pct"] > SETTLED_PCT:
                    raise SizingError(f"{where}: the pad did not settle within {SETTLE_NS} ns "
                                      f"({found['pad_high_pct']:.1f} %, {found['pad_low_pct']:.1f} %)")
                hand = hand_estimates(corner, banks[corner.name], nmos, pmos, load, oxide)
                for name, estimate in hand.items():
                    if not 0.5 <= found[name] / estimate <= 2:
                        raise SizingError(f"{where}: {name} = {found[name]:.4g} is more than a factor of two "
                                          f"from the hand estimate {estimate:.4g}")
                edges[(corner.name, factor, load)] = (found, hand)

    chosen = next((entry for entry in sizes if entry[0] == RECOMMENDED), None)
    if chosen is None:
        raise SizingError(f"the recommended factor {RECOMMENDED} is no candidate")
    _, nmos_chosen, pmos_chosen = chosen

    def um(fingers):
        return f"{fingers * FINGER_UM:g}"

    def slowest(factor):
        return max((edges[(name, factor, LOADS[-1])][0][figure], figure[:4], name)
                   for name in TIMING_CORNERS for figure in ("tplh_ns", "tphl_ns"))

    def largest_gate(factor):
        return max((edges[(name, factor, LOADS[-1])][0]["cg_p_pf"], name) for name in TIMING_CORNERS)

    kit_n, kit_p = kit["nmos"], kit["pmos"]
    high_bus = [corner for corner in locked if corner.vddio >= 3.0]
    nmos_margin = 1e3 * (DROP_LIMIT_V - drops[(nmos_worst, "vol", nmos_least)])
    pmos_margin = 1e3 * (DROP_LIMIT_V - drops[(pmos_worst, "drop", pmos_least)])
    chosen_vol = max(drops[(corner.name, "vol", nmos_chosen)] for corner in locked)
    chosen_drop = max(drops[(corner.name, "drop", pmos_chosen)] for corner in locked)
    least_delay, chosen_delay, double_delay = slowest(FACTORS[0]), slowest(RECOMMENDED), slowest(FACTORS[-1])
    chosen_gate, double_gate = largest_gate(RECOMMENDED), largest_gate(FACTORS[-1])

    lines = ["# made by: python scripts/size_output_pair.py --write", "",
             "The output pair of bp_pad_out_standard at schematic level: an sg13_hv PMOS from vddio to pad and an "
             f"sg13_hv NMOS from pad to vss, L = {LENGTH_UM:g} um, in fingers of {FINGER_UM:g} um (W = fingers "
             f"times {FINGER_UM:g} um, ng = fingers, source and drain areas from the kit's model).",
             "Both gates swing 0 to vddio. The kit's ESD diodes, the pad's wiring and the gate drivers are left "
             "out, so every figure below is for the bare pair.", "",
             "## Least widths for 0.4 V at 3 mA", "",
             f"Each of the {len(locked)} locked corners runs a bank of 1 to {NMOS_BANK} NMOS fingers with the "
             f"drain held at {DROP_LIMIT_V:g} V and the gate at vddio, and 1 to {PMOS_BANK} PMOS fingers with the "
             f"drain held at vddio - {DROP_LIMIT_V:g} V and the gate at 0 V. The least width is the fewest fingers "
             f"that carry {LOAD_MA:g} mA there. A second run at each corner loads one finger less than the "
             f"overall least width, and every candidate width, with {LOAD_MA:g} mA from a current source, and "
             "must agree with the bank on which widths pass.", ""]
    for title, figure, counts, index in (("NMOS", "vol", nmos_counts, 0), ("PMOS", "drop", pmos_counts, 1)):
        label = "VOL" if figure == "vol" else "vddio - VOH"
        lines += [f"| Corner | {title} least um | " + " | ".join(f"{label} at {um(n)} um" for n in counts) + " |",
                  "|---|---|" + "---|" * len(counts)]
        for corner in locked:
            lines.append(f"| {corner.name} | {um(least[corner.name][index])} | "
                         + " | ".join(f"{drops[(corner.name, figure, n)]:.3f}" for n in counts) + " |")
        lines.append("")
    lines += [f"The least NMOS is {um(nmos_least)} um ({nmos_least} fingers), set by {nmos_worst} with VOL at "
              f"{drops[(nmos_worst, 'vol', nmos_least)]:.3f} V. The least PMOS is {um(pmos_least)} um "
              f"({pmos_least} fingers), set by {pmos_worst} with vddio - VOH at "
              f"{drops[(pmos_worst, 'drop', pmos_least)]:.3f} V. Voltages are in V.", "",
              "## Edges into the pad load", "",
              f"Each candidate runs at {len(TIMING_CORNERS)} corners and both loads, one deck per point with both "
              f"edges. The gate edges are ideal ramps of {EDGE_NS:g} ns (0 to 100 %), and the other device is "
              "held off through each edge. tplh and tphl run from the gate at 50 % of vddio to the pad at 50 %, "
              "tr and tf from 10 to 90 %. Cg is the charge that the gate source delivers over the whole edge, "
              "pad swing included, divided by vddio.", "",
              "| Corner | Load | NMOS/PMOS um | tplh ns | tphl ns | tr ns | tf ns | Cg NMOS pF | Cg PMOS pF |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name in TIMING_CORNERS:
        for load in LOADS:
            for factor, nmos, pmos in sizes:
                found, _ = edges[(name, factor, load)]
                lines.append(f"| {name} | {load[:-1]} pF | {um(nmos)}/{um(pmos)} | {found['tplh_ns']:.2f} | "
                             f"{found['tphl_ns']:.2f} | {found['tr_ns']:.2f} | {found['tf_ns']:.2f} | "
                             f"{found['cg_n_pf']:.3f} | {found['cg_p_pf']:.3f} |")
    lines += ["", "Every run is held against a hand estimate and fails beyond a factor of two. The delays are "
              "compared with the load times half the swing over the saturation current of the fingers "
              "(one finger at |Vgs| = |Vds| = vddio in the bank run), and the gate capacitance with W L Cox at the "
              f"kit's nominal oxide ({oxide['nmos'] * 1e9:.2f} nm NMOS, {oxide['pmos'] * 1e9:.2f} nm PMOS). "
              f"For {um(nmos_chosen)}/{um(pmos_chosen)} um into {LOADS[-1][:-1]} pF:", "",
              "| Corner | tplh ns | hand | tphl ns | hand | Cg NMOS pF | hand | Cg PMOS pF | hand |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name in TIMING_CORNERS:
        found, hand = edges[(name, RECOMMENDED, LOADS[-1])]
        lines.append(f"| {name} | " + " | ".join(f"{found[figure]:.2f} | {hand[figure]:.2f}" if figure[0] == "t"
                                                 else f"{found[figure]:.3f} | {hand[figure]:.3f}"
                                                 for figure in ("tplh_ns", "tphl_ns", "cg_n_pf", "cg_p_pf")) + " |")
    lines += ["", "## Kit comparison", "",
              f"The kit's {KIT_PAD} ({KIT_NETLIST}, read, not simulated) has {kit_n[0]} NMOS fingers of "
              f"{kit_n[1]:g}/{kit_n[2]:g} um ({kit_n[0] * kit_n[1]:g} um) and {kit_p[0]} PMOS fingers of "
              f"{kit_p[1]:g}/{kit_p[2]:g} um ({kit_p[0] * kit_p[1]:g} um), both gates at vddio. The kit's Liberty "
              "covers a 3.0 to 3.6 V bus only. At our corners with vddio of 3.0 V or more, "
              f"{um(max(least[corner.name][0] for corner in high_bus))} um of NMOS and "
              f"{um(max(least[corner.name][1] for corner in high_bus))} um of PMOS already meet 0.4 V at 3 mA, "
              "so our widths are set by the 1.6 V bus.", "",
              "## Recommendation", "",
              f"We take {um(nmos_chosen)} um of NMOS ({nmos_chosen} fingers) and {um(pmos_chosen)} um of PMOS "
              f"({pmos_chosen} fingers), {RECOMMENDED:g} times the least widths. The least widths meet 0.4 V at "
              f"their worst corner by only {nmos_margin:.0f} mV (NMOS) and {pmos_margin:.0f} mV (PMOS), and one "
              "finger less already fails, which leaves nothing for the resistance of the pad's wiring and "
              "supply bands or for threshold shift under total dose. At the recommended "
              f"widths VOL stays at or under {chosen_vol:.3f} V and vddio - VOH at or under {chosen_drop:.3f} V at "
              f"every corner, and the slowest 50 % delay into {LOADS[-1][:-1]} pF falls from {least_delay[0]:.2f} to "
              f"{chosen_delay[0]:.2f} ns ({chosen_delay[1]} at {chosen_delay[2]}). Twice the least widths would "
              f"save another {chosen_delay[0] - double_delay[0]:.2f} ns but raise the PMOS gate capacitance from "
              f"{chosen_gate[0]:.2f} to {double_gate[0]:.2f} pF ({double_gate[1]}).", "",
              "## Runs", "",
              f"{len(locked)} bank runs and {len(locked)} 3 mA runs (one operating point each), and "
              f"{len(TIMING_CORNERS) * len(sizes) * len(LOADS)} transient runs, on {WORKERS} workers with one "
              f"ngspice thread each, every run in its own folder under {RUNS.relative_to(ROOT)}. Not run: the "
              "other ten corners for the edges, the ESD diodes, the pad's layout and its gate drivers."]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.write:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, spice.SpiceError, corners.CornerError) as error:
        sys.exit(f"size_output_pair: {error}")
