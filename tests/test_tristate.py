import pytest

from bridgepads import ROOT, corners, spice, tristate
from bridgepads.ports import table

PAD = "bp_pad_out_standard"
SCHEMATICS = [ROOT / f"cells/{cell}/{cell}.spice" for cell in ("bp_level_up", "bp_nonoverlap", PAD)]
SWAP = ROOT / "tests/faults/en_in_swap.patch"


@pytest.mark.parametrize("expression, levels, value", [
    ("c2p", {"c2p": 1, "c2p_en": 0}, 1),
    ("!c2p_en", {"c2p": 1, "c2p_en": 0}, 1),
    ("!c2p_en", {"c2p": 1, "c2p_en": 1}, 0),
    ("a & !b | c", {"a": 1, "b": 0, "c": 0}, 1),
    ("a & !b | c", {"a": 1, "b": 1, "c": 0}, 0),
])
def test_functions(expression, levels, value):
    assert tristate.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression", ["c2p + 1", "import", "c2p &"])
def test_unreadable_function_fails(expression):
    with pytest.raises(tristate.TristateError):
        tristate.evaluate(expression, {"c2p": 1})


def test_pad_states():
    pad, inputs, states = tristate.expected(table(PAD))
    assert pad.name == "pad" and inputs == ["c2p", "c2p_en"]
    assert [wanted for _, wanted in states] == ["z", 0, "z", 1]


STATES = [({"c2p": 0, "c2p_en": 0}, "z"), ({"c2p": 0, "c2p_en": 1}, 0)]


@pytest.mark.parametrize("levels, problems", [
    ({"level_0_0": 0.0, "level_0_1": 3.3, "level_1_0": 0.0, "level_1_1": 0.0}, 0),
    # a floating pad 1 % short of following the pull to the high rail
    ({"level_0_0": 0.0, "level_0_1": 2.937, "level_1_0": 0.0, "level_1_1": 0.0}, 1),
    ({"level_0_0": 0.0, "level_0_1": 2.97, "level_1_0": 0.0, "level_1_1": 0.33}, 0),
    # a driven low pad pulled just past 10 % of the swing
    ({"level_0_0": 0.0, "level_0_1": 3.3, "level_1_0": 0.0, "level_1_1": 0.34}, 1),
    # swapped: drives where it should float and floats where it should drive
    ({"level_0_0": 0.0, "level_0_1": 0.0, "level_1_0": 0.0, "level_1_1": 3.3}, 2),
])
def test_judge_limits(levels, problems):
    assert len(tristate.judge(STATES, 3.3, levels)) == problems


def test_missing_level_fails():
    with pytest.raises(tristate.TristateError):
        tristate.judge(STATES, 3.3, {"level_0_0": 0.0})


def flat_schematic(folder, patched=False):
    text = "\n".join(path.read_text() for path in SCHEMATICS)
    if patched:
        # the fault's schematic part: the LV gates take c2p and c2p_en the other way round
        for line in SWAP.read_text().splitlines():
            if line.startswith("-X") and "c2p" in line:
                old = line[1:]
                new = next(other[1:] for other in SWAP.read_text().splitlines()
                           if other.startswith("+" + old.split()[0] + " "))
                text = text.replace(old, new)
    path = folder / "pad.spice"
    path.write_text(text)
    return path


def test_pad_schematic_passes_and_the_swapped_one_fails(tmp_path):
    corner = corners.find("typ_1p20V_3p30V_25C")
    good = tristate.check(PAD, corner, flat_schematic(tmp_path), tmp_path / "good")
    assert good == []
    swapped = tmp_path / "swap"
    swapped.mkdir()
    bad = tristate.check(PAD, corner, flat_schematic(swapped, patched=True), tmp_path / "bad")
    # the AND of the PMOS request does not care which input is which, the NMOS request does
    assert bad == ["c2p=0 c2p_en=1: the pad is z, wanted 0", "c2p=1 c2p_en=0: the pad is 0, wanted z"]


def test_missing_or_garbled_netlist_fails(tmp_path):
    corner = corners.find("typ_1p20V_3p30V_25C")
    with pytest.raises(tristate.TristateError):
        tristate.check(PAD, corner, tmp_path / "none.spice", tmp_path / "run")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt bp_pad_out_standard c2p c2p_en pad vddio vdd vss\nX1 pad nosuchmodel\n.ends\n")
    with pytest.raises(spice.SpiceError):
        tristate.check(PAD, corner, garbled, tmp_path / "run2")


def test_command_fails_on_an_unknown_corner(capsys):
    assert tristate.main([PAD, "--corner", "nosuch"]) == 1
