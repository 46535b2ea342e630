"""Drive of the improved pad's output NMOS: discharge, gate driver and the SPI read path through both pads."""
import argparse
import dataclasses
import hashlib
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bridgepads import ROOT, corners, layout, spice  # noqa: E402
from bridgepads.files import write_beside  # noqa: E402

DRIVE_DECK = ROOT / "benches/hv_nmos_drive.sp"
PATH_DECK = ROOT / "benches/hv_nmos_path.sp"
STANDARD_DECK = ROOT / "benches/hv_nmos_standard.sp"
CHAIN_DECK = ROOT / "benches/hv_nmos_chain.sp"
REPORT = ROOT / "doc/reports/hv_nmos_study.txt"
RUNS = ROOT / "build/hv_nmos_study"
WORKERS = 3

FROZEN = RUNS / "leaves"
LEAVES = {"bp_schmitt": "a y vddio vdd vss", "bp_level_up": "a rst y y_n vddio vdd vss",
          "bp_level_down": "a y vddio vdd vss", "bp_nonoverlap": "p n pg ng vddio vss",
          "bp_pad_out_standard": "c2p c2p_en pad vddio vdd vss"}
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HV_PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
HV_MODEL = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod.lib"
LV_PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"

# discharge conditions
LOAD_F = 50e-12
LENGTH_UM = 0.6
FINGER_UM = 10.0
LOW_SHARE = 0.3
MEAN_SHARE = (1 + LOW_SHARE) / 2
LINEAR_V = 0.1
SINK_A = 3e-3
WIDTHS = (300, 400, 500, 550, 600, 650, 700, 750, 800, 900, 1000)
JUNCTION_WIDTHS = (100, 105)
BUSES = (1.6, 3.0, 3.6)
CONDITIONS = ("ss_1p08V_3p60V_125C", "typ_1p20V_3p30V_25C")
DRIVES = ("core", "io")
HAND_FACTOR = 1.5

# SPI read path, both pads
LOADS = ("30p", "50p")
ROW_NS = 20.0
RESERVE_NS = 2.0
RESERVE_CORNERS = ("ss_1p08V_3p60V_125C", "slow_1p08V_3p00V_125C")
TNOV_NS = 0.2
# the core-driven NMOS is weakest against the standard pad's where ss is cold
WEAK_CORNER = "ss_1p08V_1p60V_m40C"
SOLO_WIDTHS = (700, 800, 900, 1000)
PARALLEL = (400, 100)
# N_EN pairs and N_D delay gates, stepped together (tnov_f reads only the first, tnov_pd only the second)
SOLO_STEPS = ((2, 4), (3, 5), (4, 6), (5, 7))
PARALLEL_STEPS = ((2, 0), (3, 1), (4, 2))
CROWBAR_CORNER = "fast_1p32V_3p60V_m40C"
# design review finding 14: a parallel gate without interlock, 0.92 pC an edge and 10.3 mA at that corner
REVIEW_CROWBAR = (0.92, 10.3)
# sg13_hv threshold for the crowbar's hand estimate (0.46 to 0.67 V over the corners)
THRESHOLD_V = 0.6
STAGE_CORNERS = ("ss_1p08V_3p60V_125C", "slow_1p08V_3p00V_125C", "slow_1p08V_1p60V_125C", "ss_1p08V_1p60V_m40C")
RISE_FROM_NS = 4
FALL_FROM_NS = 54
STOP_NS = 90
HIGH_SHARE = 0.7
PD_SHARE = 0.8
SETTLED_SHARE = 0.05
# Parallel interlock NAND, PMOS and NMOS width (um), skewed so that il falls only once P_G is well
# up. The study also runs the unskewed NAND at the interlock corners.
NAND_UM = (4.0, 2.0)
PLAIN_NAND_UM = (2.0, 4.0)
INTERLOCK_CORNERS = ("fast_1p32V_3p60V_m40C", "fs_1p32V_3p60V_m40C", "ff_1p32V_1p60V_m40C")
PARALLEL_SWEEP = ((300, 100), (400, 50), (400, 100), (550, 100))

# N_G driver chain: four tapered sg13_lv inverters from a 2/1 um first stage
CHAIN_FIRST_UM = (2.0, 1.0)
CHAIN_STAGES = 4
LV_LENGTH_UM = 0.13
LV_FINGER_UM = (8.0, 4.0)

# frame: the standard pad's 105 um of output NMOS in 12 fingers
STANDARD_NMOS = (105.0, 12)
DRIVER_ZONE_UM = (3.0, 122.0)
FRAME_WIDTH_UM = 80.0
SIDE_KEEPOUT_UM = 2.5
NMOS_ROW_FINGERS = 48
STANDARD_GDS = ROOT / "build/gds/bp_pad_out_standard.gds"
# the standard pad's N output block (XN_OUT and XN_ESD, 16 fingers of 8.75 um) lies below this y
STANDARD_BLOCK_TOP_UM = 23.5
ACTIV = (1, 0)

EPSILON_OX = 3.9 * 8.854e-12
STAGES = (("sck", "SCK at 30 % of vddio to bp_schmitt y", "sck_core"),
          ("sck_core", "sg13g2_inv_1 on the clock", "clk"),
          ("clk", "sg13g2_dfrbp_1, CLK to Q (c2p)", "c2p"),
          ("c2p", "sg13g2_and2_1 P request", "a_p"),
          ("a_p", "bp_level_up to P_D", "p_d"),
          ("p_d", "bp_level_down", "pd_core"),
          ("pd_core", "N_EN delay", "n_en"),
          ("n_en", "sg13g2_nor3_1 N request", "ng_pre"),
          ("ng_pre", "N_G driver chain", "n_g"),
          ("n_g", "N_G to the pad at 30 % of vddio", "pad"))


class StudyError(Exception):
    pass


def fingers(width, finger=FINGER_UM):
    """Even finger count nearest to width over finger, at least 2."""
    return max(2, 2 * round(width / (2 * finger)))


def bus_corner(name, vddio):
    return dataclasses.replace(corners.find(name), vddio=vddio)


def run(job):
    key, text, wanted = job
    try:
        found = spice.figures(spice.run(text, RUNS / key, "run"))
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
        raise StudyError("; ".join(failures))
    return {key: found for key, found, _ in outcomes}


# discharge deck

def drive_deck(corner, widths, pad_edge="fall", gate_edge="rise"):
    """Every width with its gate stepped to vdd (core) and to vddio (io); the edges are arguments for the tests."""
    if not DRIVE_DECK.is_file():
        raise StudyError(f"no deck {DRIVE_DECK}")
    lines, control, wanted = [], [".control", "op"], []
    tops = {"core": ("{vdd}", corner.vdd), "io": ("{vddio}", corner.vddio)}
    junctions = sorted(set(widths) | set(JUNCTION_WIDTHS))
    for width in junctions:
        lines.append(f"xj_w{width} io junction w={width}u ng={fingers(width)}")
        wanted += [f"qj0_w{width}", f"qjio_w{width}"]
    for width in widths:
        count = fingers(width)
        for drive in DRIVES:
            top = tops[drive][0]
            key = f"{drive}_w{width}"
            lines += [f"xd_{key} io discharge w={width}u ng={count} top={top}",
                      f"xs_{key} io saturation w={width}u ng={count} top={top}",
                      f"xl_{key} io linear w={width}u ng={count} top={top}",
                      f"xv_{key} io sink w={width}u ng={count} top={top}"]
            control += [f"let isat_{key} = -i(v.xs_{key}.vd)", f"print isat_{key}",
                        f"let ilin_{key} = -i(v.xl_{key}.vd)", f"print ilin_{key}",
                        f"let vol_{key} = v(xv_{key}.drain)", f"print vol_{key}"]
            wanted += [f"isat_{key}", f"ilin_{key}", f"vol_{key}", f"t_{key}", f"q_{key}"]
    control.append("tran 10p 100n 0 20p")
    for width in widths:
        for drive in DRIVES:
            key = f"{drive}_w{width}"
            half = tops[drive][1] / 2
            control += [f"meas tran t_{key} trig v(xd_{key}.gate) val={half:g} {gate_edge}=1 "
                        f"targ v(xd_{key}.pad) val={LOW_SHARE * corner.vddio:g} {pad_edge}=1",
                        f"meas tran q_{key} integ i(v.xd_{key}.vg) from=0.9n to=100n"]
    for width in junctions:
        control += [f"meas tran qj0_w{width} integ i(v.xj_w{width}.vd) from=0.9n to=2.9n",
                    f"meas tran qjio_w{width} integ i(v.xj_w{width}.vd) from=0.9n to=5n"]
    control += [".endc", ".end"]
    text = spice.header(corner) + DRIVE_DECK.read_text() + "\n".join(lines) + "\n" + "\n".join(control) + "\n"
    return text, wanted


def drive_figures(found, corner, widths):
    """Per width and drive: time, hand estimate, VOL and its linear estimate, gate capacitance; and the drain's."""
    swing = (1 - LOW_SHARE) * corner.vddio
    tops = {"core": corner.vdd, "io": corner.vddio}
    figures = {}
    for width in widths:
        for drive in DRIVES:
            key = f"{drive}_w{width}"
            isat, ilin = found[f"isat_{key}"], found[f"ilin_{key}"]
            if isat <= 0 or ilin <= 0:
                raise StudyError(f"{corner.name} at {corner.vddio:g} V, {key}: drain current is not positive")
            figures[(width, drive)] = {
                "t_ns": found[f"t_{key}"] * 1e9,
                "hand_ns": LOAD_F * swing / isat * 1e9,
                "isat_ma": isat * 1e3,
                "vol_v": found[f"vol_{key}"],
                "vol_hand_v": SINK_A * LINEAR_V / ilin,
                "cg_pf": -found[f"q_{key}"] / tops[drive] * 1e12,
            }
    for width in sorted(set(widths) | set(JUNCTION_WIDTHS)):
        figures[(width, "drain")] = {"c0_pf": -found[f"qj0_w{width}"] / 0.1 * 1e12,
                                     "cio_pf": -found[f"qjio_w{width}"] / corner.vddio * 1e12}
    return figures


def against_hand(value, hand, what, factor=HAND_FACTOR):
    """The ratio of a figure to its hand estimate; fails outside 1/factor to factor."""
    if not (math.isfinite(value) and math.isfinite(hand)) or value <= 0 or hand <= 0:
        raise StudyError(f"{what}: {value!r} against a hand estimate of {hand!r}")
    ratio = value / hand
    if not 1 / factor <= ratio <= factor:
        raise StudyError(f"{what}: {value:.4g} is {ratio:.2f} times its hand estimate {hand:.4g}")
    return ratio


# model constants

def model_text(relative):
    path = spice.pdk_root() / relative
    if not path.is_file():
        raise StudyError(f"no kit file {path}")
    return path.read_text()


def one_value(text, name, where):
    values = set(re.findall(rf"\b{name}\s*=\s*'?([0-9.eE+-]+)", text))
    if len(values) != 1:
        raise StudyError(f"{where}: no single {name} ({sorted(values)})")
    return float(values.pop())


def model_section(text, model, where):
    """The parameters of one PSP model, up to its RF twin."""
    start, end = text.find(f".model {model} "), text.find(f".model {model}_rf ")
    if start < 0 or end < start:
        raise StudyError(f"{where}: no model {model}")
    return text[start:end]


def hv_constants():
    nmos = model_section(model_text(HV_PARAMETERS), "sg13g2_hv_nmos_psp", HV_PARAMETERS)
    model = model_text(HV_MODEL)
    block = model[model.index(".subckt sg13_hv_nmos"):]
    return {"tox": one_value(nmos, "toxo", HV_PARAMETERS), "lov": one_value(nmos, "lov", HV_PARAMETERS),
            "cjorbot": one_value(nmos, "cjorbot", HV_PARAMETERS),
            "cjorsti": one_value(nmos, "cjorsti", HV_PARAMETERS),
            "cjorgat": one_value(nmos, "cjorgat", HV_PARAMETERS),
            "z2": one_value(block[:block.index(".ends")], "z2", HV_MODEL)}


def lv_oxide():
    return one_value(model_section(model_text(LV_PARAMETERS), "sg13g2_lv_nmos_psp", LV_PARAMETERS), "toxo", LV_PARAMETERS)


def drain_junction(width, count, z2_um):
    """ad (um2) and pd (um) that the kit's sg13_hv model gives an even finger count."""
    if count % 2:
        raise StudyError(f"{count} fingers: the drain formula holds for even counts")
    return width * z2_um / 2, (width / count + z2_um) * count


def junction_hand_pf(width, hv):
    """Zero-bias drain capacitance: bottom and STI sidewall of the kit's ad and pd, gate edge and overlap."""
    area, perimeter = drain_junction(width, fingers(width), hv["z2"] * 1e6)
    cox = EPSILON_OX / hv["tox"]
    junction = area * 1e-12 * hv["cjorbot"] + perimeter * 1e-6 * hv["cjorsti"] + width * 1e-6 * hv["cjorgat"]
    overlap = width * 1e-6 * hv["lov"] * cox
    return junction * 1e12, overlap * 1e12, area, perimeter


def gate_hand_pf(width, hv):
    return width * LENGTH_UM * 1e-12 * EPSILON_OX / hv["tox"] * 1e12


# driver chain

def chain_stages(gate_pf, lv_tox):
    """Widths (PMOS, NMOS in um) of each inverter, tapered evenly from the first stage to the load."""
    first = sum(CHAIN_FIRST_UM) * LV_LENGTH_UM * 1e-12 * EPSILON_OX / lv_tox * 1e12
    if gate_pf <= first:
        raise StudyError(f"a gate of {gate_pf:.3f} pF needs no chain")
    taper = (gate_pf / first) ** (1 / CHAIN_STAGES)
    return [(round(CHAIN_FIRST_UM[0] * taper ** k, 1), round(CHAIN_FIRST_UM[1] * taper ** k, 1))
            for k in range(CHAIN_STAGES)], taper


def chain_lines(stages):
    nodes = ["ng_pre"] + [f"chain{k}" for k in range(1, len(stages))] + ["n_g"]
    lines = []
    for k, (pmos, nmos) in enumerate(stages):
        lines += [f"XP_CHAIN{k + 1} {nodes[k + 1]} {nodes[k]} vdd vdd sg13_lv_pmos w={pmos:g}u l={LV_LENGTH_UM:g}u "
                  f"ng={max(1, round(pmos / LV_FINGER_UM[0]))} m=1",
                  f"XN_CHAIN{k + 1} {nodes[k + 1]} {nodes[k]} vss vss sg13_lv_nmos w={nmos:g}u l={LV_LENGTH_UM:g}u "
                  f"ng={max(1, round(nmos / LV_FINGER_UM[1]))} m=1"]
    return lines


def chain_deck(corner, stages, gate_pf):
    if not CHAIN_DECK.is_file():
        raise StudyError(f"no deck {CHAIN_DECK}")
    half = corner.vdd / 2
    control = [".control", "tran 5p 10n 0 10p",
               f"meas tran t_in when v(ng_pre)={half:g} rise=1",
               f"meas tran t_out when v(n_g)={half:g} rise=1",
               ".endc", ".end"]
    text = "\n".join([spice.header(corner).rstrip(), CHAIN_DECK.read_text(), f".param cgate={gate_pf:.4g}p",
                      *chain_lines(stages), *control]) + "\n"
    return text, ["t_in", "t_out"]


# frozen leaves

def freeze_leaves(again=False):
    """Copy the leaves into the run folder once; every deck reads the copies."""
    FROZEN.mkdir(parents=True, exist_ok=True)
    for cell in LEAVES:
        source, copy = ROOT / f"cells/{cell}/{cell}.spice", FROZEN / f"{cell}.spice"
        if again or not copy.is_file():
            if not source.is_file():
                raise StudyError(f"no schematic {source}")
            shutil.copyfile(source, copy)


def leaf_files():
    """Path, sha256 and whether the cell's current schematic is still the same, per frozen leaf."""
    found = {}
    for cell in LEAVES:
        copy = FROZEN / f"{cell}.spice"
        if not copy.is_file():
            raise StudyError(f"no frozen {copy}; run with --freeze")
        text = copy.read_text()
        if not re.search(rf"^\.subckt {cell} {LEAVES[cell]}\s*$", text, re.M):
            raise StudyError(f"{copy}: no subckt {cell} {LEAVES[cell]}")
        source = ROOT / f"cells/{cell}/{cell}.spice"
        current = source.is_file() and source.read_text() == text
        found[cell] = (copy, hashlib.sha256(text.encode()).hexdigest(), current)
    return found


# path decks

@dataclasses.dataclass(frozen=True)
class Design:
    core: int
    parallel: int = 0
    pairs: int = 3
    nd_gates: int = 4
    interlock: bool = True
    nand: tuple = NAND_UM

    @property
    def name(self):
        text = f"core {self.core}" + (f" with parallel {self.parallel}" if self.parallel else "")
        return text + ("" if self.interlock else ", no interlock")

    @property
    def key(self):
        text = f"w{self.core}" + (f"p{self.parallel}" if self.parallel else "")
        text += "" if self.nand == NAND_UM else f"_nand{self.nand[0]:g}_{self.nand[1]:g}"
        return f"{text}_e{self.pairs}_d{self.nd_gates}" + ("" if self.interlock else "_open")


def parallel_lines(design):
    """NAND of the shifted N request with P_G, the gate inverter and the parallel NMOS."""
    width = design.parallel
    guard = "p_g" if design.interlock else "vddio"
    pmos, nmos = width / 5, width / 10
    pull_up, pull_down = design.nand
    return [f"XP_IL1 il n_io vddio vddio sg13_hv_pmos w={pull_up:g}u l=0.45u ng=1 m=1",
            f"XP_IL2 il {guard} vddio vddio sg13_hv_pmos w={pull_up:g}u l=0.45u ng=1 m=1",
            f"XN_IL1 il n_io il_mid vss sg13_hv_nmos w={pull_down:g}u l=0.45u ng=1 m=1",
            f"XN_IL2 il_mid {guard} vss vss sg13_hv_nmos w={pull_down:g}u l=0.45u ng=1 m=1",
            f"XP_G2 n_g2 il vddio vddio sg13_hv_pmos w={pmos:g}u l=0.45u ng={max(1, round(pmos / 5))} m=1",
            f"XN_G2 n_g2 il vss vss sg13_hv_nmos w={nmos:g}u l=0.45u ng={max(1, round(nmos / 5))} m=1",
            f"XN_PAR pad n_g2 n_source vss sg13_hv_nmos w={width}u l={LENGTH_UM:g}u ng={fingers(width)} m=1"]


def leaf_includes(cells):
    leaves = leaf_files()
    return [f".include {leaves[cell][0]}" for cell in cells] + [f".include {spice.pdk_root() / STDCELLS}"]


def rising_crossings(corner, parallel):
    io, core = corner.vddio, corner.vdd
    found = [("r_sck", "sck", LOW_SHARE * io, "fall"), ("r_pad", "pad", HIGH_SHARE * io, "rise"),
             ("r_ng", "n_g", core / 2, "fall"), ("r_pg", "p_g", io / 2, "fall"),
             ("r_pd80", "p_d", PD_SHARE * io, "rise"), ("r_nd", "n_d", core / 2, "rise")]
    if parallel:
        found.append(("r_ng2", "n_g2", io / 2, "fall"))
    return found


def falling_crossings(corner, parallel):
    io, core = corner.vddio, corner.vdd
    found = [("t_sck", "sck", LOW_SHARE * io, "fall"), ("t_sck_core", "sck_core", core / 2, "fall"),
             ("t_clk", "clk", core / 2, "rise"), ("t_c2p", "c2p", core / 2, "fall"),
             ("t_a_p", "a_p", core / 2, "fall"), ("t_p_d", "p_d", io / 2, "fall"),
             ("t_pd_core", "pd_core", core / 2, "fall"), ("t_n_en", "n_en", core / 2, "fall"),
             ("t_ng_pre", "ng_pre", core / 2, "rise"), ("t_n_g", "n_g", core / 2, "rise"),
             ("t_p_g", "p_g", io / 2, "rise"), ("t_pad", "pad", LOW_SHARE * io, "fall")]
    if parallel:
        found.append(("t_n_g2", "n_g2", io / 2, "rise"))
    return found


def measures(corner, rising, falling):
    lines = [f"meas tran {name} when v({node})={level:g} {edge}=1 from={RISE_FROM_NS}n to={FALL_FROM_NS}n"
             for name, node, level, edge in rising]
    lines += [f"meas tran {name} when v({node})={level:g} {edge}=1 from={FALL_FROM_NS}n"
              for name, node, level, edge in falling]
    lines += [f"meas tran pad_low find v(pad) at={RISE_FROM_NS}n",
              f"meas tran pad_high find v(pad) at={FALL_FROM_NS}n"]
    return lines


def path_deck(corner, design, stages, load="50p"):
    """The improved pad's path for one design, corner and load: both edges in one run."""
    if not PATH_DECK.is_file():
        raise StudyError(f"no deck {PATH_DECK}")
    body = PATH_DECK.read_text()
    if "*PAR " not in body or "*SOLO " not in body:
        raise StudyError(f"{PATH_DECK}: no *PAR or *SOLO lines")
    body = body.replace("*PAR " if design.parallel else "*SOLO ", "")
    body = body.replace(".param cload=50p", f".param cload={load}")
    nodes = ["pd_core"] + [f"en{k}" for k in range(1, 2 * design.pairs)] + ["n_en"]
    lines = [f"xen{k + 1} {nodes[k + 1]} {nodes[k]} vdd vss sg13g2_inv_1" for k in range(2 * design.pairs)]
    nodes = ["a_p"] + [f"nd{k}" for k in range(1, design.nd_gates)] + ["nd_delayed"]
    lines += [f"xnd{k + 1} {nodes[k + 1]} {nodes[k]} vdd vss sg13g2_dlygate4sd3_1" for k in range(design.nd_gates)]
    if not design.nd_gates:
        lines.append("vnd nd_delayed a_p 0")
    lines += chain_lines(stages)
    lines.append(f"XN_OUT pad n_g n_source vss sg13_hv_nmos w={design.core}u l={LENGTH_UM:g}u "
                 f"ng={fingers(design.core)} m=1")
    if design.parallel:
        lines += parallel_lines(design)
    rising, falling = rising_crossings(corner, design.parallel), falling_crossings(corner, design.parallel)
    control = [".control", f"tran 10p {STOP_NS}n 0 50p", *measures(corner, rising, falling),
               f"meas tran q_rise integ v(crowbar) from={RISE_FROM_NS}n to={FALL_FROM_NS}n",
               f"meas tran q_fall integ v(crowbar) from={FALL_FROM_NS}n to={STOP_NS}n",
               f"meas tran i_cross max v(crowbar) from={FALL_FROM_NS}n to={STOP_NS}n",
               f"meas tran on_n when v(n_g)={THRESHOLD_V:g} rise=1 from={FALL_FROM_NS}n",
               f"meas tran off_p when v(p_g)={corner.vddio - THRESHOLD_V:g} rise=1 from={FALL_FROM_NS}n"]
    if design.parallel:
        control.append(f"meas tran on_n2 when v(n_g2)={THRESHOLD_V:g} rise=1 from={FALL_FROM_NS}n")
    control += [".endc", ".end"]
    text = "\n".join([spice.header(corner).rstrip(), *leaf_includes(("bp_schmitt", "bp_level_up", "bp_level_down")),
                      body, *lines, *control]) + "\n"
    wanted = [name for name, *_ in rising + falling] + ["pad_low", "pad_high", "q_rise", "q_fall", "i_cross", "on_n", "off_p"]
    if design.parallel:
        wanted.append("on_n2")
    return text, wanted


def standard_deck(corner, load="50p"):
    if not STANDARD_DECK.is_file():
        raise StudyError(f"no deck {STANDARD_DECK}")
    body = STANDARD_DECK.read_text().replace(".param cload=50p", f".param cload={load}")
    io = corner.vddio
    rising = [("r_sck", "sck", LOW_SHARE * io, "fall"), ("r_pad", "pad", HIGH_SHARE * io, "rise")]
    falling = [("t_sck", "sck", LOW_SHARE * io, "fall"), ("t_pad", "pad", LOW_SHARE * io, "fall")]
    control = [".control", f"tran 10p {STOP_NS}n 0 50p", *measures(corner, rising, falling), ".endc", ".end"]
    text = "\n".join([spice.header(corner).rstrip(), *leaf_includes(LEAVES), body, *control]) + "\n"
    return text, [name for name, *_ in rising + falling] + ["pad_low", "pad_high"]


def edge_figures(found, corner, where):
    """tVD on both edges, from SCK falling through 30 % of vddio; the pad must start each edge settled."""
    io = corner.vddio
    if found["pad_low"] > SETTLED_SHARE * io:
        raise StudyError(f"{where}: the pad was at {found['pad_low']:.3f} V, not low, before the rising edge")
    if found["pad_high"] < (1 - SETTLED_SHARE) * io:
        raise StudyError(f"{where}: the pad was at {found['pad_high']:.3f} V, not high, before the falling edge")
    return {"tvd_lh": (found["r_pad"] - found["r_sck"]) * 1e9, "tvd_hl": (found["t_pad"] - found["t_sck"]) * 1e9}


def path_figures(found, corner, where):
    """Edge times, stage crossings of the falling path, dead times over each NMOS gate and crowbar charge."""
    figures = edge_figures(found, corner, where)
    start = found["t_sck"]
    times = {name[2:]: (value - start) * 1e9 for name, value in found.items() if name.startswith("t_")}
    for first, _, second in STAGES:
        if times[second] < times[first]:
            raise StudyError(f"{where}: {second} crossed before {first}")
    figures["times"] = times
    figures["tnov_f_core"] = times["n_g"] - times["p_g"]
    figures["tnov_r_core"] = (found["r_pg"] - found["r_ng"]) * 1e9
    figures["tnov_pd"] = (found["r_nd"] - found["r_pd80"]) * 1e9
    if "t_n_g2" in found:
        figures["tnov_f_parallel"] = times["n_g2"] - times["p_g"]
        figures["tnov_r_parallel"] = (found["r_pg"] - found["r_ng2"]) * 1e9
    figures["tnov_f"] = min(value for key, value in figures.items() if key.startswith("tnov_f_"))
    figures["tnov_r"] = min(value for key, value in figures.items() if key.startswith("tnov_r_"))
    figures["crowbar_pc"] = (found["q_rise"] + found["q_fall"]) * 1e12
    figures["crowbar_fall_pc"] = found["q_fall"] * 1e12
    figures["crowbar_peak_ma"] = found["i_cross"] * 1e3
    first_on = min(found["on_n"], found.get("on_n2", math.inf))
    figures["overlap_ns"] = (found["off_p"] - first_on) * 1e9
    figures["crowbar_hand_pc"] = max(0.0, figures["overlap_ns"]) * figures["crowbar_peak_ma"] / 2
    return figures


def same_devices(corner, points):
    """The discharge point with this corner's process, temperature and supplies."""
    for point in points:
        if (point.process, point.temp, point.vdd, point.vddio) == (corner.process, corner.temp, corner.vdd, corner.vddio):
            return point.name, point.vddio
    raise StudyError(f"no discharge point matches {corner.name}")


def margin_rows(path=corners.LIMITS):
    """Corners and loads of the locked margin rows, which must agree."""
    if not Path(path).is_file():
        raise StudyError(f"no limits file {path}")
    specs = {spec.get("name"): spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = []
    for name in ("spi_margin_lh", "spi_margin_hl"):
        spec = specs.get(name)
        if not spec or not spec.get("corners") or "cload" not in spec.get("at", {}):
            raise StudyError(f"{path}: no corners or loads for {name}")
        found.append((tuple(spec["corners"]), tuple(spec["at"]["cload"])))
    if found[0] != found[1]:
        raise StudyError(f"{path}: spi_margin_lh and spi_margin_hl name different corners or loads")
    return found[0]


def least(entries):
    """(value, where) of the least value; the first on a tie."""
    entries = list(entries)
    if not entries:
        raise StudyError("nothing to compare")
    return min(entries, key=lambda entry: entry[0])


def greatest(entries):
    entries = list(entries)
    if not entries:
        raise StudyError("nothing to compare")
    return max(entries, key=lambda entry: entry[0])


def least_count(by_count, limit, what):
    """The fewest count whose least value over its corners reaches the limit."""
    for count in sorted(by_count):
        if least(by_count[count])[0] >= limit:
            return count
    value, where = least(by_count[max(by_count)])
    raise StudyError(f"{what}: {max(by_count)} gives {value:.3f} ns at {where}, under {limit:g} ns")


def least_width(by_width, limit=0.0):
    """The narrowest width whose least margin reaches the limit, or None."""
    for width in sorted(by_width):
        if least(by_width[width])[0] >= limit:
            return width
    return None


def rows(results, standard, margin_corners, loads):
    """Each row of the pads with its limit, worst value and where: (row, sense, limit, value, where)."""
    every = [(name, load, figures) for (name, load), figures in results.items()]
    margins = [(name, load, standard[(name, load)], results[(name, load)])
               for name in margin_corners for load in loads]
    reserve = [(name, load, figures) for name, load, figures in every
               if name in RESERVE_CORNERS and load == LOADS[-1]]
    found = [("spi_tvd_improved_hl", "max", ROW_NS, *greatest((f["tvd_hl"], f"{n} {l}") for n, l, f in every)),
             ("spi_tvd_improved_lh", "max", ROW_NS, *greatest((f["tvd_lh"], f"{n} {l}") for n, l, f in every)),
             ("tvd_hl with the reserve", "max", ROW_NS - RESERVE_NS,
              *greatest((f["tvd_hl"], f"{n} {l}") for n, l, f in reserve)),
             ("tvd_lh with the reserve", "max", ROW_NS - RESERVE_NS,
              *greatest((f["tvd_lh"], f"{n} {l}") for n, l, f in reserve)),
             ("spi_margin_hl", "min", 0.0, *least((s["tvd_hl"] - f["tvd_hl"], f"{n} {l}") for n, l, s, f in margins)),
             ("spi_margin_lh", "min", 0.0, *least((s["tvd_lh"] - f["tvd_lh"], f"{n} {l}") for n, l, s, f in margins)),
             ("improved_tnov_f", "min", TNOV_NS, *least((f["tnov_f"], f"{n} {l}") for n, l, f in every)),
             ("improved_tnov_r", "min", TNOV_NS, *least((f["tnov_r"], f"{n} {l}") for n, l, f in every)),
             ("improved_tnov_pd", "min", 0.0, *least((f["tnov_pd"], f"{n} {l}") for n, l, f in every))]
    return found


def slack(row):
    _, sense, limit, value, _ = row
    return limit - value if sense == "max" else value - limit


def timing(row):
    return row[0].startswith(("spi_", "tvd_"))


def choose(variants):
    """The variant that meets every row, and among those the one with the most slack on its timing rows.

    The dead-time rows are left out of the ranking, because the N_EN and N_D counts are sized to meet
    them with the least delay. Returns (name, least slack over every row, the row with the least slack).
    """
    def rank(entry):
        found = entry[1]
        return (min(slack(row) for row in found) >= 0, min(slack(row) for row in found if timing(row)))
    name, found = max(variants.items(), key=rank)
    worst = min(found, key=slack)
    return name, slack(worst), worst


# area in the frame

def nmos_block(width, count):
    """Width and height (um) of one ring pair holding count fingers of one NMOS in rows of NMOS_ROW_FINGERS."""
    rows = math.ceil(count / NMOS_ROW_FINGERS)
    per_row = math.ceil(count / rows)
    finger = width / count
    pitch = LENGTH_UM + 2 * layout.CONTACT_OFFSET
    active = per_row * pitch + 2 * layout.SD_WIDTH - 2 * layout.CONTACT_OFFSET
    # each row carries its gate bar above it, as the standard pad's generator draws it
    row_height = finger + 0.66 + layout.RING_CLEARANCE
    ring = 2 * (layout.RING_CLEARANCE + layout.RING_WIDTH + layout.OUTER_STEP)
    return active + ring, rows * row_height + ring - layout.RING_CLEARANCE, rows


def standard_block_from_gds(path=STANDARD_GDS):
    """Width and height (um) of the Activ of the standard pad's N output block, read from its GDS."""
    import klayout.db as kdb
    if not Path(path).is_file():
        raise StudyError(f"no {path}; run make gds first")
    gds = kdb.Layout()
    gds.read(str(path))
    top = gds.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(gds.layer(*ACTIV)))
    window = kdb.Box(0, 0, round(FRAME_WIDTH_UM * 1000), round(STANDARD_BLOCK_TOP_UM * 1000))
    box = (activ & kdb.Region(window)).bbox()
    if box.empty():
        raise StudyError(f"{path}: no Activ below y = {STANDARD_BLOCK_TOP_UM} um")
    return box.width() / 1000, box.height() / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help=f"also write {REPORT.relative_to(ROOT)}")
    parser.add_argument("--freeze", action="store_true", help="copy the leaves from cells/ again")
    args = parser.parse_args(argv)

    freeze_leaves(again=args.freeze)
    leaves = leaf_files()
    hv = hv_constants()
    lv_tox = lv_oxide()
    margin_corners, loads = margin_rows()
    if tuple(loads) != LOADS:
        raise StudyError(f"the margin rows run at {loads}, the study at {LOADS}")
    every = [corner.name for corner in corners.load()]
    counts = {}

    # discharge from ideal gate steps
    points = [bus_corner(name, bus) for name in CONDITIONS for bus in BUSES]
    jobs = []
    for corner in points:
        text, wanted = drive_deck(corner, WIDTHS)
        jobs.append((f"drive_{corner.name}_{corner.vddio:g}", text, wanted))
    found = run_all(jobs)
    counts["discharge"] = len(jobs)
    drive = {}
    for corner in points:
        figures = drive_figures(found[f"drive_{corner.name}_{corner.vddio:g}"], corner, WIDTHS)
        for (width, kind), values in figures.items():
            where = f"{corner.name} at {corner.vddio:g} V, {width} um, gate on {kind}"
            if kind in DRIVES:
                values["ratio"] = against_hand(values["t_ns"], values["hand_ns"], f"{where}, discharge")
                values["vol_ratio"] = against_hand(values["vol_v"], values["vol_hand_v"], f"{where}, VOL")
                values["cg_ratio"] = against_hand(values["cg_pf"], gate_hand_pf(width, hv), f"{where}, gate")
            else:
                junction, overlap, _, _ = junction_hand_pf(width, hv)
                values["c0_ratio"] = against_hand(values["c0_pf"], junction + overlap, f"{where}, drain")
        drive[(corner.name, corner.vddio)] = figures

    # N_G chain per width, from the gate charge at ss and 3.6 V
    reference = (CONDITIONS[0], BUSES[-1])
    chains = {width: chain_stages(drive[reference][(width, "core")]["cg_pf"], lv_tox)
              for width in set(SOLO_WIDTHS) | {core for core, _ in PARALLEL_SWEEP}}

    def path_jobs(tag, design, names, path_loads):
        return [(f"{tag}_{design.key}_{name}_{load}",
                 *path_deck(corners.find(name), design, chains[design.core][0], load))
                for name in names for load in path_loads]

    def path_results(tag, design, names, path_loads, found):
        return {(name, load): path_figures(found[f"{tag}_{design.key}_{name}_{load}"], corners.find(name),
                                           f"{design.name}, {name}, {load}")
                for name in names for load in path_loads}

    # standard pad, every corner and both loads
    jobs = [(f"standard_{name}_{load}", *standard_deck(corners.find(name), load)) for name in every for load in LOADS]
    found = run_all(jobs)
    counts["standard"] = len(jobs)
    standard = {(name, load): edge_figures(found[f"standard_{name}_{load}"], corners.find(name), f"standard, {name}")
                for name in every for load in LOADS}

    # core-driven NMOS alone: width against the falling margin where it is weakest
    steps = {"solo": SOLO_STEPS, "parallel": PARALLEL_STEPS}
    middle = {kind: steps[kind][1] for kind in steps}
    sweep_designs = {width: Design(width, pairs=middle["solo"][0], nd_gates=middle["solo"][1]) for width in SOLO_WIDTHS}
    jobs = [job for design in sweep_designs.values() for job in path_jobs("width", design, (WEAK_CORNER,), LOADS)]
    found = run_all(jobs)
    counts["width"] = len(jobs)
    width_sweep = {width: path_results("width", design, (WEAK_CORNER,), LOADS, found)
                   for width, design in sweep_designs.items()}
    margins = {width: [(standard[key]["tvd_hl"] - figures["tvd_hl"], f"{key[0]} {key[1]}")
                       for key, figures in results.items()] for width, results in width_sweep.items()}
    solo_width = least_width(margins)
    if solo_width is None:
        solo_width = max(SOLO_WIDTHS)

    # parallel variant: widths where the core-driven NMOS is weakest, and the NAND's skew
    parallel_designs = {pair: Design(*pair, pairs=middle["parallel"][0], nd_gates=middle["parallel"][1])
                        for pair in PARALLEL_SWEEP}
    plain = Design(*PARALLEL, pairs=middle["parallel"][0], nd_gates=middle["parallel"][1], nand=PLAIN_NAND_UM)
    jobs = [job for design in parallel_designs.values() for job in path_jobs("width", design, (WEAK_CORNER,), LOADS)]
    jobs += [job for design in (plain, parallel_designs[PARALLEL])
             for job in path_jobs("nand", design, INTERLOCK_CORNERS, LOADS[-1:])]
    found = run_all(jobs)
    counts["parallel"] = len(jobs)
    parallel_sweep = {pair: path_results("width", design, (WEAK_CORNER,), LOADS, found)
                      for pair, design in parallel_designs.items()}
    nand_runs = {design.nand: path_results("nand", design, INTERLOCK_CORNERS, LOADS[-1:], found)
                 for design in (plain, parallel_designs[PARALLEL])}

    # N_EN pairs and N_D delay gates over every corner
    bases = {"solo": Design(solo_width), "parallel": Design(*PARALLEL)}
    sizing = {}
    jobs = []
    for kind, base in bases.items():
        for pairs, gates in steps[kind]:
            design = dataclasses.replace(base, pairs=pairs, nd_gates=gates)
            jobs += path_jobs("size", design, every, LOADS[-1:])
    found = run_all(jobs)
    counts["sizing"] = len(jobs)
    designs = {}
    for kind, base in bases.items():
        results = {}
        for pairs, gates in steps[kind]:
            design = dataclasses.replace(base, pairs=pairs, nd_gates=gates)
            results[(pairs, gates)] = path_results("size", design, every, LOADS[-1:], found)
        tnov_f = {pairs: [(figures["tnov_f"], name) for (name, _), figures in results[(pairs, gates)].items()]
                  for pairs, gates in steps[kind]}
        tnov_pd = {gates: [(figures["tnov_pd"], name) for (name, _), figures in results[(pairs, gates)].items()]
                   for pairs, gates in steps[kind]}
        sizing[kind] = (tnov_f, tnov_pd)
        designs[kind] = dataclasses.replace(base, pairs=least_count(tnov_f, TNOV_NS, f"{base.name}, tnov_f"),
                                            nd_gates=least_count(tnov_pd, 0.0, f"{base.name}, tnov_pd"))

    # both variants at every corner and load, and the parallel one without its interlock
    open_design = dataclasses.replace(designs["parallel"], interlock=False)
    jobs = [job for design in designs.values() for job in path_jobs("final", design, every, LOADS)]
    jobs += path_jobs("final", open_design, (CROWBAR_CORNER,), LOADS[-1:])
    for name in RESERVE_CORNERS:
        stages = chains[designs["solo"].core][0]
        gate_pf = drive[reference][(designs["solo"].core, "core")]["cg_pf"]
        jobs.append((f"chain_{name}", *chain_deck(corners.find(name), stages, gate_pf)))
    found = run_all(jobs)
    counts["final"] = len(jobs)
    final = {kind: path_results("final", design, every, LOADS, found) for kind, design in designs.items()}
    opened = path_results("final", open_design, (CROWBAR_CORNER,), LOADS[-1:], found)[(CROWBAR_CORNER, LOADS[-1])]

    # checks: the solo path against its parts, its chain alone, the open crowbar against the review
    solo = designs["solo"]
    parts = {}
    for name in RESERVE_CORNERS:
        figures = final["solo"][(name, LOADS[-1])]
        ideal = drive[same_devices(corners.find(name), points)][(solo.core, "core")]["t_ns"]
        parts[name] = figures["times"]["n_g"] + ideal
        against_hand(figures["tvd_hl"], parts[name], f"{name}, {solo.core} um, whole path")
    alone = {}
    for name in RESERVE_CORNERS:
        result = found[f"chain_{name}"]
        alone[name] = (result["t_out"] - result["t_in"]) * 1e9
        times = final["solo"][(name, LOADS[-1])]["times"]
        against_hand(times["n_g"] - times["ng_pre"], alone[name], f"{name}, chain in the path against alone")
    interlocked = final["parallel"][(CROWBAR_CORNER, LOADS[-1])]
    against_hand(opened["crowbar_fall_pc"], opened["crowbar_hand_pc"], "falling crowbar charge without the interlock")

    variants = {kind: rows(final[kind], standard, margin_corners, LOADS) for kind in designs}
    chosen, chosen_slack, binding = choose(variants)

    # frame area, with the block model held against the standard pad's layout
    gds_block = standard_block_from_gds()
    model_block = nmos_block(STANDARD_NMOS[0] + 35.0, 16)
    against_hand(model_block[0] * model_block[1], gds_block[0] * gds_block[1], "standard N block area", 1.1)

    text = report(SimpleNamespace(**locals(), least_width=least_width))
    print(text, end="")
    if args.write:
        write_beside(REPORT, text)
    return 0 if chosen_slack >= 0 else 1


def table(header, body):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]


def describe(design):
    text = f"{design.core} um of core-driven NMOS"
    if design.parallel:
        text += f" with {design.parallel} um of vddio-driven NMOS in parallel"
    return text + f", {design.pairs} N_EN pairs, {design.nd_gates} N_D delay gates"


def report(run):
    r = run
    lines = ["# made by: python scripts/hv_nmos_study.py --write", "",
             "Schematic study of the improved pad's output NMOS (sg13_hv_nmos, L = 0.6 um, fingers of about "
             f"{FINGER_UM:g} um) and of the SPI read path through both output pads. Decks: "
             f"{DRIVE_DECK.relative_to(ROOT)} (ideal gate steps), {PATH_DECK.relative_to(ROOT)} (improved pad), "
             f"{STANDARD_DECK.relative_to(ROOT)} (standard pad) and {CHAIN_DECK.relative_to(ROOT)} (N_G chain "
             f"alone). Every run is kept under {RUNS.relative_to(ROOT)}. Nothing here is extracted.", "",
             "## Leaves", "",
             f"Every path deck includes these copies from {FROZEN.relative_to(ROOT)}, taken from cells/ once "
             "(python scripts/hv_nmos_study.py --freeze takes them again). The last column says whether the "
             "cell's schematic in cells/ was still the same when this report was written.", ""]
    lines += table(("Cell", "sha256", "same as cells/"),
                   [(cell, digest, "yes" if current else "no") for cell, (_, digest, current) in r.leaves.items()])

    lines += ["", "## Discharge from an ideal gate step", "",
              "The gate steps from 0 to its top in 20 ps at 1 ns (core: vdd, io: vddio), and t runs from the gate "
              f"at half its top to the pad at {LOW_SHARE * 100:g} % of vddio, into {LOAD_F * 1e12:g} pF. The hand "
              "estimate is C times the swing over the saturation current, the swing vddio to "
              f"{LOW_SHARE * 100:g} % of vddio, the current from a DC run of the same device with its gate at the top "
              f"and its drain at {MEAN_SHARE * 100:g} % of vddio. VOL is the drain voltage at 3 mA with the gate "
              f"held at the top, and its estimate is 3 mA times {LINEAR_V:g} V over the current at a drain of "
              f"{LINEAR_V:g} V. ss is process ss at 125 C with vdd 1.08 V, typ is tt at 25 C with vdd 1.2 V.", ""]
    body = []
    for corner in r.points:
        label = "ss" if corner.process == "ss" else "typ"
        figures = r.drive[(corner.name, corner.vddio)]
        for width in WIDTHS:
            core, io = figures[(width, "core")], figures[(width, "io")]
            body.append((label, f"{corner.vddio:g}", width, f"{core['t_ns']:.2f}", f"{core['hand_ns']:.2f}",
                         f"{core['isat_ma'] / width * 1e3:.1f}", f"{core['vol_v']:.3f}", f"{core['vol_hand_v']:.3f}",
                         f"{io['t_ns']:.2f}", f"{io['hand_ns']:.2f}", f"{io['isat_ma'] / width * 1e3:.0f}",
                         f"{io['vol_v']:.3f}"))
    lines += table(("Models", "vddio V", "W um", "core t ns", "hand ns", "Isat uA/um", "VOL V", "hand V",
                    "io t ns", "hand ns", "Isat uA/um", "VOL V"), body)
    worst = max(abs(math.log(figures[(width, kind)]["ratio"])) for figures in r.drive.values()
                for width in WIDTHS for kind in DRIVES)
    lines += ["", f"Every time lies within a factor of {math.exp(worst):.2f} of its hand estimate, and the run fails "
              f"beyond {HAND_FACTOR:g}. The io estimates run short at the widest devices, because with its gate at "
              "vddio the device leaves saturation before the pad reaches 30 % of vddio.", "",
              "## Gate capacitance and the N_G driver chain", "",
              "The gate capacitance is the charge that the gate source delivers over the whole edge, the pad's "
              f"swing included, divided by the top. The estimate is W L Cox ({r.hv['tox'] * 1e9:.2f} nm).", ""]
    body = []
    for corner in r.points:
        label = "ss" if corner.process == "ss" else "typ"
        for width in sorted({PARALLEL[0], r.solo.core}):
            core = r.drive[(corner.name, corner.vddio)][(width, "core")]
            body.append((label, f"{corner.vddio:g}", width, f"{core['cg_pf']:.3f}", f"{gate_hand_pf(width, r.hv):.3f}"))
    lines += table(("Models", "vddio V", "W um", "Cg core pF", "W L Cox pF"), body)
    lines += ["", f"The chain has {CHAIN_STAGES} sg13_lv inverters on vdd at L = {LV_LENGTH_UM:g} um, tapered evenly "
              f"from {CHAIN_FIRST_UM[0]:g}/{CHAIN_FIRST_UM[1]:g} um (PMOS/NMOS) to the gate capacitance at ss and "
              f"3.6 V, the first stage's load taken as its W L Cox ({r.lv_tox * 1e9:.2f} nm).", ""]
    body = [(width, ", ".join(f"{p:g}/{n:g}" for p, n in r.chains[width][0]), f"{r.chains[width][1]:.2f}")
            for width in sorted(r.chains)]
    lines += table(("W um", "stages PMOS/NMOS um", "taper"), body)
    lines += ["", f"With {r.solo.core} um, the chain takes "
              + ", ".join(f"{r.final['solo'][(name, LOADS[-1])]['times']['n_g'] - r.final['solo'][(name, LOADS[-1])]['times']['ng_pre']:.3f} ns "
                          f"in the path at {name}" for name in RESERVE_CORNERS)
              + ", and driven alone from a 0.1 ns edge into "
              f"{r.drive[r.reference][(r.solo.core, 'core')]['cg_pf']:.3f} pF it takes "
              + " and ".join(f"{r.alone[name]:.3f} ns" for name in RESERVE_CORNERS)
              + f". The run fails where the two differ by more than a factor of {HAND_FACTOR:g}."]

    parallel = r.designs["parallel"]
    lines += ["", "## The two variants", "",
              "Both pads see the same SCK (1 ns edges), bp_schmitt, sg13g2_inv_1 and sg13g2_dfrbp_1, with the "
              "flop loading 1 on the first SCK fall (rising output) and 0 on the second (falling output). tVD runs "
              f"from SCK falling through {LOW_SHARE * 100:g} % of vddio to the pad at {HIGH_SHARE * 100:g} % "
              f"(rising) or {LOW_SHARE * 100:g} % (falling), and a margin is the standard pad's tVD less the "
              "improved one's. The standard pad is cells/bp_pad_out_standard/bp_pad_out_standard.spice with its "
              "leaves.", "",
              "In the improved pad N_D rises a number of sg13g2_dlygate4sd3_1 gates after the P request and falls "
              "with it (sg13g2_and2_1, sg13g2_buf_4), and N_EN is bp_level_down's output after a number of "
              "sg13g2_inv_1 pairs. The P-gate stage is a 60 um sg13_hv PMOS pull-up and a 40 um sg13_hv NMOS "
              "pull-down into the standard pad's 396 um output PMOS.", "",
              "In the parallel variant the N request (sg13g2_nor2_1) passes a second bp_level_up to an sg13_hv NAND "
              f"({NAND_UM[0]:g} um PMOS, {NAND_UM[1]:g} um NMOS) with P_G, whose output il drives an sg13_hv "
              f"inverter ({parallel.parallel / 5:g}/{parallel.parallel / 10:g} um) to the parallel gate n_g2. So "
              "n_g2 rises only once P_G is high. il also passes a second bp_level_down to il_core, and N_D "
              "(sg13g2_and3_1) rises only once il_core is high, that is once n_g2 has fallen. tnov_r and tnov_f "
              "are taken over each NMOS gate (n_g at half of vdd, n_g2 at half of vddio) and the smaller is "
              "given. The crowbar charge is the integral of the smaller of the PMOS current and the NMOS "
              "current (both output NMOS devices together) over both edges.", ""]

    lines += ["## Core-driven NMOS alone: width", "",
              f"At {WEAK_CORNER} the vddio-driven NMOS of the standard pad gains speed in the cold while the "
              f"core-driven one does not. The width sweep runs there with {r.sweep_designs[SOLO_WIDTHS[0]].pairs} "
              f"N_EN pairs and {r.sweep_designs[SOLO_WIDTHS[0]].nd_gates} N_D gates, and the narrowest width with "
              "margin_hl of at least 0 at both loads is taken.", ""]
    body = []
    for width in SOLO_WIDTHS:
        for (name, load), figures in r.width_sweep[width].items():
            body.append((width, load, f"{r.standard[(name, load)]['tvd_hl']:.2f}", f"{figures['tvd_hl']:.2f}",
                         f"{r.standard[(name, load)]['tvd_hl'] - figures['tvd_hl']:.2f}"))
    lines += table(("W um", "load", "standard tVD hl ns", "improved tVD hl ns", "margin_hl ns"), body)
    if r.least_width(r.margins) is None:
        lines += ["", f"No width up to {max(SOLO_WIDTHS)} um keeps margin_hl at 0 or more; the study goes on with "
                  f"{r.solo_width} um."]
    else:
        lines += ["", f"The narrowest is {r.solo_width} um."]

    lines += ["", "## Parallel variant: widths and interlock", "",
              f"The same corner with {r.parallel_designs[PARALLEL].pairs} N_EN pairs and "
              f"{r.parallel_designs[PARALLEL].nd_gates} N_D gates. The study keeps {PARALLEL[0]} and {PARALLEL[1]} um.", ""]
    body = []
    for pair in PARALLEL_SWEEP:
        for (name, load), figures in r.parallel_sweep[pair].items():
            base = r.standard[(name, load)]
            body.append((pair[0], pair[1], load, f"{figures['tvd_hl']:.2f}", f"{base['tvd_hl'] - figures['tvd_hl']:.2f}",
                         f"{figures['tvd_lh']:.2f}", f"{base['tvd_lh'] - figures['tvd_lh']:.2f}"))
    lines += table(("core um", "parallel um", "load", "tVD hl ns", "margin_hl ns", "tVD lh ns", "margin_lh ns"), body)
    lines += ["", "The NAND's two PMOS and two NMOS devices, unskewed and skewed, at the corners where the "
              "interlock is tightest (50 pF). tnov_f and tnov_r are over n_g2 alone.", ""]
    body = []
    for nand, results in r.nand_runs.items():
        for (name, _), figures in results.items():
            body.append((f"{nand[0]:g}/{nand[1]:g}", name, f"{figures['tnov_f_parallel']:.3f}",
                         f"{figures['tnov_r_parallel']:.3f}", f"{figures['tvd_hl']:.2f}", f"{figures['tvd_lh']:.2f}"))
    lines += table(("NAND PMOS/NMOS um", "Corner", "tnov_f ns", "tnov_r ns", "tVD hl ns", "tVD lh ns"), body)

    lines += ["", "## N_EN pairs and N_D delay", "",
              "Each step sets both counts, at 50 pF and every corner. tnov_f reads only the N_EN pairs, because N_D "
              "falls with the P request whatever its rising delay, and tnov_pd reads only the N_D gates, because "
              "N_EN changes the falling edge alone. The fewest pairs with tnov_f of "
              f"{TNOV_NS:g} ns or more and the fewest gates with tnov_pd of 0 or more are taken.", ""]
    body = []
    for kind in ("solo", "parallel"):
        tnov_f, tnov_pd = r.sizing[kind]
        for (pairs, gates) in r.steps[kind]:
            low_f, low_pd = least(tnov_f[pairs]), least(tnov_pd[gates])
            body.append((r.bases[kind].name, pairs, f"{low_f[0]:.3f}", low_f[1], gates, f"{low_pd[0]:.3f}", low_pd[1]))
    lines += table(("Variant", "N_EN pairs", "least tnov_f ns", "at", "N_D gates", "least tnov_pd ns", "at"), body)
    lines += ["", "Taken: " + "; ".join(f"{r.bases[kind].name}, {design.pairs} pairs and {design.nd_gates} gates"
                                        for kind, design in r.designs.items()) + "."]

    lines += ["", "## Rows", "",
              "The worst value of each row over the corners where it binds and both loads. The reserve rows "
              f"hold tVD {RESERVE_NS:g} ns under the {ROW_NS:g} ns row at {' and '.join(RESERVE_CORNERS)}, 50 pF, "
              "before extraction. Slack is how far the worst value lies inside the limit.", ""]
    body = []
    for index, row in enumerate(r.variants["solo"]):
        other = r.variants["parallel"][index]
        body.append((row[0], f"{'at most' if row[1] == 'max' else 'at least'} {row[2]:g}",
                     f"{row[3]:.3f}", row[4], f"{slack(row):.3f}", f"{other[3]:.3f}", other[4], f"{slack(other):.3f}"))
    lines += table(("Row", "limit ns", f"{r.designs['solo'].name} ns", "at", "slack", f"{parallel.name} ns", "at",
                    "slack"), body)
    chosen = r.designs[r.chosen]
    lines += ["", f"Least slack: {min(slack(row) for row in r.variants['solo']):.3f} ns for {r.designs['solo'].name}, "
              f"{min(slack(row) for row in r.variants['parallel']):.3f} ns for {parallel.name}. The study takes "
              "the variant that meets every row with the most slack on the tVD and margin rows (the N_EN and N_D "
              f"counts are sized to just meet the dead-time rows): {describe(chosen)}. Its least slack is on "
              f"{r.binding[0]} ({r.binding[3]:.3f} ns at {r.binding[4]})."]
    if r.chosen_slack < 0:
        lines += ["", "Neither variant meets every row before extraction."]

    for kind, design in r.designs.items():
        lines += ["", f"## Every corner: {describe(design)}", ""]
        body = []
        for name in r.every:
            for load in LOADS:
                figures, base = r.final[kind][(name, load)], r.standard[(name, load)]
                body.append((name, load, f"{base['tvd_lh']:.2f}", f"{base['tvd_hl']:.2f}", f"{figures['tvd_lh']:.2f}",
                             f"{figures['tvd_hl']:.2f}", f"{base['tvd_lh'] - figures['tvd_lh']:.2f}",
                             f"{base['tvd_hl'] - figures['tvd_hl']:.2f}", f"{figures['tnov_r']:.3f}",
                             f"{figures['tnov_f']:.3f}", f"{figures['tnov_pd']:.3f}", f"{figures['crowbar_pc']:.4f}"))
        lines += table(("Corner", "load", "standard lh ns", "standard hl ns", "improved lh ns", "improved hl ns",
                        "margin_lh ns", "margin_hl ns", "tnov_r ns", "tnov_f ns", "tnov_pd ns", "crowbar pC"), body)
        lines += ["", "margin_lh and margin_hl bind only at " + ", ".join(r.margin_corners) + "."]

    lines += ["", "## Crowbar charge", "",
              f"At {CROWBAR_CORNER}, 50 pF, the parallel variant draws {r.interlocked['crowbar_pc']:.3f} pC of "
              f"crowbar charge over both edges, with a peak of {r.interlocked['crowbar_peak_ma']:.3f} mA on the falling "
              f"edge, and the core-driven variant draws {r.final['solo'][(CROWBAR_CORNER, LOADS[-1])]['crowbar_pc']:.3f} pC. "
              "With the falling interlock taken out (the NAND's P_G input on vddio, so n_g2 no longer waits for "
              f"P_G) the parallel variant draws {r.opened['crowbar_pc']:.3f} pC, {r.opened['crowbar_fall_pc']:.3f} pC "
              f"of it on the falling edge with a peak of {r.opened['crowbar_peak_ma']:.2f} mA, and tnov_f over n_g2 "
              f"reads {r.opened['tnov_f_parallel']:.3f} ns. Finding 14 of the design review gave {REVIEW_CROWBAR[0]:g} pC "
              f"an edge and {REVIEW_CROWBAR[1]:g} mA for its own uninterlocked gate at the same corner.", "",
              "The hand figure for the falling edge is a triangle: half the peak times the time from the first NMOS "
              f"gate rising through {THRESHOLD_V:g} V to P_G rising through vddio less {THRESHOLD_V:g} V. Without the "
              f"interlock that window is {r.opened['overlap_ns']:.3f} ns and the triangle "
              f"{r.opened['crowbar_hand_pc']:.3f} pC against {r.opened['crowbar_fall_pc']:.3f} pC simulated; the run "
              f"fails beyond a factor of {HAND_FACTOR:g}. With the interlock the window is "
              f"{r.interlocked['overlap_ns']:.3f} ns, that is, P_G is past the PMOS threshold before either NMOS gate "
              "reaches its own."]

    lines += ["", f"## Falling path stage by stage, {describe(chosen)}", "",
              "Each stage runs from the crossing of the one before (half of its own supply, SCK and the pad at "
              f"{LOW_SHARE * 100:g} % of vddio), 50 pF.", ""]
    runs = [(name, r.final[r.chosen][(name, LOADS[-1])]["times"]) for name in STAGE_CORNERS]
    body = [(label, *(f"{times[second] - times[first]:.3f}" for _, times in runs)) for first, label, second in STAGES]
    body.append(("total", *(f"{times['pad']:.2f}" for _, times in runs)))
    lines += table(("Stage", *(name for name, _ in runs)), body)
    lines += ["", f"For {r.solo.core} um alone the ideal-step time of the same width added to N_G's crossing gives "
              + " and ".join(f"{r.parts[name]:.2f} ns against {r.final['solo'][(name, LOADS[-1])]['tvd_hl']:.2f} ns "
                             f"at {name}" for name in RESERVE_CORNERS)
              + f"; the run fails beyond a factor of {HAND_FACTOR:g}."]

    lines += ["", "## Area in the driver zone", "",
              f"One ring pair per block, fingers of about {FINGER_UM:g} um in rows of at most {NMOS_ROW_FINGERS}, "
              "with the finger pitch, gate bar and ring offsets of bridgepads/layout.py. The same model gives the "
              f"standard pad's N output block (140 um in 16 fingers of 8.75 um) {r.model_block[0]:.1f} by "
              f"{r.model_block[1]:.1f} um, against {r.gds_block[0]:.1f} by {r.gds_block[1]:.1f} um of Activ read "
              f"from {STANDARD_GDS.relative_to(ROOT)} below y = {STANDARD_BLOCK_TOP_UM:g} um. The frame offers "
              f"{FRAME_WIDTH_UM - 2 * SIDE_KEEPOUT_UM:g} um between the side keep-outs, and the NMOS takes the "
              f"lower half of the driver zone (y = {DRIVER_ZONE_UM[0]:g} to {DRIVER_ZONE_UM[1]:g} um).", ""]
    body = []
    for label, width, count in (("standard pad", STANDARD_NMOS[0], STANDARD_NMOS[1]),
                                (r.designs["solo"].name, r.solo.core, fingers(r.solo.core)),
                                (parallel.name, parallel.core + parallel.parallel,
                                 fingers(parallel.core) + fingers(parallel.parallel))):
        block = nmos_block(width, count)
        body.append((label, f"{width:g}", count, block[2], f"{block[0]:.1f}", f"{block[1]:.1f}",
                     f"{block[0] * block[1]:.0f}"))
    lines += table(("Variant", "NMOS um", "fingers", "rows", "width um", "height um", "area um2"), body)
    lines += ["", "The parallel variant's two devices share one ring pair. Its second bp_level_up, second "
              "bp_level_down, NAND and gate inverter go into the HV logic zone and are not in the table."]

    reference = r.drive[r.reference]
    lines += ["", "## Pad capacitance", "",
              "Drain of the output NMOS with gate and source on vss. The kit's sg13_hv model gives an even finger "
              f"count ad = W z2 / 2 and pd = (W / ng + z2) ng (z2 = {r.hv['z2'] * 1e6:g} um). The hand figure is "
              f"ad cjorbot + pd cjorsti + W cjorgat at zero bias ({r.hv['cjorbot'] * 1e3:.3f} fF/um2, "
              f"{r.hv['cjorsti'] * 1e9:.4f} fF/um, {r.hv['cjorgat'] * 1e9:.4f} fF/um), plus the gate overlap W lov "
              f"Cox (lov = {r.hv['lov'] * 1e9:.1f} nm). The simulated figures are the charge of a 0 to 0.1 V step "
              "and of a 0 V to vddio step over the step, at ss and 3.6 V.", ""]
    body = []
    for width in sorted(set(WIDTHS) | set(JUNCTION_WIDTHS)):
        junction, overlap, area, perimeter = junction_hand_pf(width, r.hv)
        drain = reference[(width, "drain")]
        body.append((width, fingers(width), f"{area:.1f}", f"{perimeter:.1f}", f"{junction:.3f}", f"{overlap:.3f}",
                     f"{drain['c0_pf']:.3f}", f"{drain['cio_pf']:.3f}"))
    lines += table(("W um", "ng", "ad um2", "pd um", "junction pF", "overlap pF", "sim 0.1 V pF", "sim 3.6 V pF"), body)
    base = reference[(JUNCTION_WIDTHS[1], "drain")]["cio_pf"]
    solo_pf = reference[(r.solo.core, "drain")]["cio_pf"] - base
    parallel_pf = reference[(parallel.core, "drain")]["cio_pf"] + reference[(parallel.parallel, "drain")]["cio_pf"] - base
    lines += ["", f"Over a 3.6 V swing, {r.solo.core} um adds {solo_pf:.3f} pF to the pad against the standard pad's "
              f"105 um, and {parallel.core} um with {parallel.parallel} um in parallel add {parallel_pf:.3f} pF."]

    total = sum(r.counts.values())
    lines += ["", "## Runs", "",
              f"{total} ngspice runs, each with one thread, {WORKERS} at a time: "
              + ", ".join(f"{count} {kind}" for kind, count in r.counts.items())
              + ". Not run: extraction, power-up and leakage (the review's figures for the P-gate stage and the "
              "detector stand), the parallel variant's power-up hold on n_g2, and any corner outside the lock."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError, corners.CornerError) as error:
        sys.exit(f"hv_nmos_study: {error}")
