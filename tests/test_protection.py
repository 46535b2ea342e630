import os
import re
from pathlib import Path

import pytest

from bridgepads.cells import bp_pad_out_standard as standard
from bridgepads.layout import Mos

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod.lib"

# the kit's dpantenna that XP_ESD replaces, 24 by 1.2 um
DPANTENNA_AREA = 24.0 * 1.2
DPANTENNA_PERIMETER = 2 * (24.0 + 1.2)


def kit_drain(device):
    """ad and pd that the kit's sg13_hv model gives an even finger count when the netlist names none."""
    text = MODELS.read_text()
    z2 = float(re.search(r"\bz2=([0-9.]+e-6)\b", text).group(1)) * 1e6
    assert device.fingers % 2 == 0
    return device.w * z2 / 2, device.w + device.fingers * z2


@pytest.mark.parametrize("name", ["XN_ESD", "XP_ESD"])
def test_drain_junction_against_the_kit_model(name):
    device = standard.OUT_DEVICES[name]
    area, perimeter = standard.drain_junction(device)
    kit_area, kit_perimeter = kit_drain(device)
    assert area == pytest.approx(kit_area, rel=1e-9)
    assert perimeter == pytest.approx(kit_perimeter, rel=1e-9)


def test_drain_junction_scales_with_the_stripes():
    one = standard.drain_junction(Mos("p", 22.0, 0.6, 2, "pad", "vddio", "vddio"))
    four = standard.drain_junction(Mos("p", 44.0, 0.6, 4, "pad", "vddio", "vddio"))
    assert four[0] == pytest.approx(2 * one[0])
    assert four[1] == pytest.approx(2 * one[1])


def test_pmos_junction_holds_the_dpantenna():
    area, perimeter = standard.drain_junction(standard.OUT_DEVICES["XP_ESD"])
    assert area >= DPANTENNA_AREA
    assert perimeter >= DPANTENNA_PERIMETER


def test_protection_devices_are_gate_tied():
    schematic = (Path(__file__).resolve().parents[1] / "cells/bp_pad_out_standard/bp_pad_out_standard.spice").read_text()
    for name, rail in (("XN_ESD", "vss"), ("XP_ESD", "vddio")):
        line = next(line.split() for line in schematic.splitlines() if line.split()[:1] == [name])
        assert line[1:5] == ["pad", rail, rail, rail]
        device = standard.OUT_DEVICES[name]
        assert (device.drain, device.gate, device.source) == ("pad", rail, rail)
