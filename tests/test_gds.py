import subprocess
import sys

import klayout.db as db
import pytest

from bridgepads import ROOT, gds, template

HV_ZONE = next(zone for zone in template.FRAME.zones if zone.name == "hv_logic")


@pytest.fixture(scope="module")
def schmitt(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "bp_schmitt.gds"
    gds.write("bp_schmitt", out)
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_unknown_cell_stops_with_a_message():
    result = subprocess.run([sys.executable, "-m", "bridgepads.gds", "bp_nosuch"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "unknown cell 'bp_nosuch'" in result.stderr
    assert "Traceback" not in result.stderr


def test_one_flat_top_cell(schmitt):
    tops = list(schmitt.top_cells())
    assert [cell.name for cell in tops] == ["bp_schmitt"]
    assert schmitt.cells() == 1


def test_boundary_at_origin_and_inside_the_hv_zone(schmitt):
    top = schmitt.top_cell()
    boundary = db.Region(top.begin_shapes_rec(schmitt.layer(189, 0)))
    assert boundary.count() == 1
    box = boundary.bbox().to_dtype(schmitt.dbu)
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() <= HV_ZONE.top - HV_ZONE.bottom
    assert box.width() <= template.PAD_WIDTH - 2 * template.SIDE_KEEPOUT_DEVICE
    everything = db.Region()
    for index in schmitt.layer_indexes():
        if schmitt.get_info(index).datatype == 0:
            everything.insert(top.begin_shapes_rec(index))
    assert (boundary.bbox() + everything.bbox()) == boundary.bbox()


def test_ports_are_labelled_on_pins_and_inner_nets_on_text_only(schmitt):
    top = schmitt.top_cell()
    labels = {}
    for index in schmitt.layer_indexes():
        info = schmitt.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
    assert set(labels) == {"a", "y", "vddio", "vdd", "vss", "n1", "n2", "n3"}
    # every label on a text purpose, none on a drawn one
    assert all(datatype == 25 for places in labels.values() for _, datatype in places)
    assert labels["n1"] == {(8, 25), (10, 25), (30, 25)}


def test_vddio_and_vdd_wells_keep_their_spacing(schmitt):
    # the wells of the two groups, told apart by the side of the gap they lie on
    top = schmitt.top_cell()
    wells = db.Region(top.begin_shapes_rec(schmitt.layer(31, 0))).merged()
    pieces = sorted(wells.each(), key=lambda polygon: polygon.bbox().left)
    middle = (pieces[0].bbox().right + pieces[-1].bbox().left) / 2
    vddio = db.Region([piece for piece in pieces if piece.bbox().right < middle])
    vdd = db.Region([piece for piece in pieces if piece.bbox().left > middle])
    spacing = round(template.WELL_SPACING / schmitt.dbu)
    assert vddio.count() and vdd.count()
    assert vddio.separation_check(vdd, spacing).is_empty()
