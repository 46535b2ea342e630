"""bp_nonoverlap: break-before-make gate drive for the output pair, all on vddio."""
from .. import layout as lay
from ..layout import Mos
from ..ports import Port

KIND = "leaf"
PORTS = (
    Port("p", "input", "vddio", "core"),
    Port("n", "input", "vddio", "core"),
    Port("pg", "output", "vddio", "core", function="p"),
    Port("ng", "output", "vddio", "core", function="n"),
    Port("vddio", "power"),
    Port("vss", "ground"),
)
PORT_NAMES = [port.name for port in PORTS]

# devices as in the schematic
DEVICES = {
    "XP_NOR_P": Mos("p", 2.0, 0.45, 1, "nor_s", "p", "vddio"),
    "XP_NOR_D": Mos("p", 2.0, 0.45, 1, "x_p", "ng_d", "nor_s"),
    "XN_NOR_P": Mos("n", 1.0, 0.45, 1, "x_p", "p", "vss"),
    "XN_NOR_D": Mos("n", 1.0, 0.45, 1, "x_p", "ng_d", "vss"),
    "XP_PG": Mos("p", 4.0, 0.45, 1, "pg", "x_p", "vddio"),
    "XN_PG": Mos("n", 2.0, 0.45, 1, "pg", "x_p", "vss"),
    "XP_NAND_N": Mos("p", 1.0, 0.45, 1, "x_n", "n", "vddio"),
    "XP_NAND_D": Mos("p", 1.0, 0.45, 1, "x_n", "pg_d", "vddio"),
    "XN_NAND_N": Mos("n", 2.0, 0.45, 1, "x_n", "n", "nand_s"),
    "XN_NAND_D": Mos("n", 2.0, 0.45, 1, "nand_s", "pg_d", "vss"),
    "XP_NG": Mos("p", 4.0, 0.45, 1, "ng", "x_n", "vddio"),
    "XN_NG": Mos("n", 2.0, 0.45, 1, "ng", "x_n", "vss"),
    "XP_DP1": Mos("p", 0.6, 0.8, 1, "pg_m", "pg", "vddio"),
    "XN_DP1": Mos("n", 0.3, 0.8, 1, "pg_m", "pg", "vss"),
    "XP_DP2": Mos("p", 0.6, 0.8, 1, "pg_d", "pg_m", "vddio"),
    "XN_DP2": Mos("n", 0.3, 0.8, 1, "pg_d", "pg_m", "vss"),
    "XP_DN1": Mos("p", 0.6, 0.8, 1, "ng_m", "ng", "vddio"),
    "XN_DN1": Mos("n", 0.3, 0.8, 1, "ng_m", "ng", "vss"),
    "XP_DN2": Mos("p", 0.6, 0.8, 1, "ng_d", "ng_m", "vddio"),
    "XN_DN2": Mos("n", 1.5, 0.8, 1, "ng_d", "ng_m", "vss"),
}
INTERNAL = ("x_p", "x_n", "nor_s", "nand_s", "pg_m", "pg_d", "ng_m", "ng_d")

# floor plan: NMOS groups left to right, fingers in order; each PMOS group sits with the gate of
# its first named finger over the gate of the second
N_GROUPS = (
    ("XN_NOR_P", "XN_NOR_D"),
    ("XN_NAND_D", "XN_NAND_N"),
    ("XN_PG",),
    ("XN_NG",),
    ("XN_DP1",),
    ("XN_DP2",),
    ("XN_DN1",),
    ("XN_DN2",),
)
P_GROUPS = (
    (("XP_NOR_P", "XP_NOR_D"), ("XP_NOR_D", "XN_NOR_P")),
    (("XP_NAND_N", "XP_NAND_D"), ("XP_NAND_D", "XN_NAND_D")),
    (("XP_PG",), ("XP_PG", "XN_PG")),
    (("XP_NG",), ("XP_NG", "XN_NG")),
    (("XP_DP1",), ("XP_DP1", "XN_DP1")),
    (("XP_DP2",), ("XP_DP2", "XN_DP2")),
    (("XP_DN1",), ("XP_DN1", "XN_DN1")),
    (("XP_DN2",), ("XP_DN2", "XN_DN2")),
)

BLOCK = lay.Block(
    name="bp_nonoverlap", ports=tuple(PORT_NAMES), internal=INTERNAL, devices=DEVICES,
    n_groups=N_GROUPS, p_groups=P_GROUPS,
    # Metal3 tracks between the NMOS and PMOS gate pads, bottom to top where the taps allow
    track_order=("p", "n", "pg_d", "ng_d", "x_p", "x_n", "pg", "ng", "pg_m", "ng_m"),
    pinned=(("p", "n"), ("pg", "ng")),
)


def build():
    return lay.build_block(BLOCK)
