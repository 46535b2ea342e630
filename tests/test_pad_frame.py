import klayout.db as db
import pytest

from bridgepads import frame, gds, template
from bridgepads.cells import bp_pad_out_standard as standard


@pytest.fixture(scope="module")
def empty():
    layout = frame.empty()
    return layout


def with_box(layout, layer, box):
    copy = db.Layout()
    copy.assign(layout)
    top = copy.top_cell()
    top.shapes(copy.layer(*layer)).insert(db.DBox(*box))
    return copy, top


def test_empty_frame_keeps_its_keepouts(empty):
    assert frame.keepout_problems(empty, empty.top_cell()) == []


@pytest.mark.parametrize("layer, inside, outside", [
    # device layers 2.5 um from either side, lower metals 1.0 um
    ((1, 0), (2.49, 40.0, 3.0, 41.0), (2.5, 40.0, 3.0, 41.0)),
    ((31, 0), (77.0, 40.0, 77.51, 41.0), (77.0, 40.0, 77.5, 41.0)),
    ((8, 0), (0.99, 40.0, 2.0, 41.0), (1.0, 40.0, 2.0, 41.0)),
    ((67, 0), (78.0, 40.0, 79.01, 41.0), (78.0, 40.0, 79.0, 41.0)),
    # only the stub and the core pins within 1.0 um of the bottom and top edges
    ((30, 0), (76.0, 0.99, 76.5, 2.0), (76.0, 1.0, 76.5, 2.0)),
    ((10, 0), (30.0, 178.0, 30.5, 179.01), (30.0, 178.0, 30.5, 179.0)),
])
def test_keepouts_just_inside_and_outside(empty, layer, inside, outside):
    layout, top = with_box(empty, layer, inside)
    assert len(frame.keepout_problems(layout, top)) == 1
    layout, top = with_box(empty, layer, outside)
    assert frame.keepout_problems(layout, top) == []


def test_stub_and_pins_may_reach_the_edges(empty):
    layout, top = with_box(empty, (30, 0), (10.0, 0.0, 20.0, 2.0))
    assert frame.keepout_problems(layout, top) == []
    left = template.KIT_PIN_LEFT["c2p"]
    layout, top = with_box(empty, (10, 0), (left, 179.5, left + template.KIT_PIN_WIDTH, 180.0))
    assert frame.keepout_problems(layout, top) == []


@pytest.fixture(scope="module")
def standard_pad(tmp_path_factory):
    out = gds.write("bp_pad_out_standard", tmp_path_factory.mktemp("pad") / "bp_pad_out_standard.gds")
    layout = db.Layout()
    layout.read(str(out))
    return layout, layout.top_cell()


def test_standard_pad_keeps_the_frame(standard_pad):
    layout, top = standard_pad
    assert top.name == "bp_pad_out_standard"
    assert frame.keepout_problems(layout, top) == []
    boundary = db.Region(top.begin_shapes_rec(layout.layer(189, 0)))
    assert boundary.count() == 1
    assert boundary.bbox().to_dtype(layout.dbu) == db.DBox(0, 0, template.PAD_WIDTH, template.PAD_HEIGHT)


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def test_detector_mims_are_drawn_with_their_plates_and_cuts(standard_pad):
    layout, top = standard_pad
    mim = region(layout, top, standard.MIM_LAYER)
    assert mim.count() == 2
    assert sorted(box.to_dtype(layout.dbu) for box in mim.each()) == sorted(
        db.DPolygon(db.DBox(*box)) for box in standard.MIMS.values())

    # Metal5 around each MIM, every cut inside one with the kit's enclosure
    grow = int(round(standard.MIM_ENCLOSURE / layout.dbu))
    assert (mim.sized(grow) - region(layout, top, (67, 0))).is_empty()
    cuts = region(layout, top, standard.VMIM_LAYER)
    assert cuts.count() == 2 * 14 * 14
    inner = int(round(standard.VMIM_ENCLOSURE / layout.dbu))
    assert (cuts - mim.sized(-inner)).is_empty()


@pytest.mark.parametrize("width, count", [(2.40, 2), (2.395, 1), (18.0, 14)])
def test_vmim_rows_just_fit(width, count):
    starts = standard._cut_starts(10.0, 10.0 + width)
    assert len(starts) == count
    assert starts[0] - 10.0 >= standard.VMIM_ENCLOSURE - 1e-9
    assert 10.0 + width - (starts[-1] + standard.VMIM_SIZE) >= standard.VMIM_ENCLOSURE - 1e-9
