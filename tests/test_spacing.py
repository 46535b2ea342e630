import klayout.db as db
import pytest

from bridgepads import gds as gds_writer, spacing
from conftest import CASES, load_case

MAKE = load_case(CASES / "spacing" / "make_cases.py")
CELL = MAKE.CELL
LEAVES = {
    "bp_schmitt": ("n1", "n2", "n3"),
    "bp_level_up": ("x", "x_n", "a_n", "s_a", "rst_n"),
}


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing_cases")
    return {name: MAKE.make(name, folder) for name in MAKE.CASES}


def measure(path, *nodes):
    return spacing.measure(path, CELL, nodes)


# measured distances

@pytest.mark.parametrize("name", list(MAKE.GAPS))
def test_gap_in_both_orders(case, name):
    expected = 1.01 if name.endswith("1p01") else 1.00
    for nodes in (("n1", "n2"), ("n2", "n1")):
        result = measure(case[name], *nodes)
        assert result.between("n1", "n2") == pytest.approx(expected, abs=1e-9)
        assert result.nodes["n1"].nearest == "n2"
        assert result.nodes["n2"].distance == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, nearest", [("nearest_b", "b"), ("nearest_c", "c")])
def test_nearest_neighbour_is_the_least(case, name, nearest):
    for nodes in (("a", "b", "c"), ("c", "b", "a")):
        result = measure(case[name], *nodes)
        assert result.nodes["a"].nearest == nearest
        assert result.nodes["a"].distance == pytest.approx(1.0, abs=1e-9)
        assert result.nodes["b"].nearest == "a"
        assert result.nodes["c"].nearest == "a"
        assert result.between("b", "c") == pytest.approx(3.5, abs=1e-9)


def test_gate_splits_the_diffusion_and_a_gate_node_has_none(case):
    result = measure(case["transistor"], "n1", "n2", "g")
    assert result.between("n1", "n2") == pytest.approx(0.45, abs=1e-9)
    gate = result.nodes["g"]
    assert gate.reason == "no diffusion, the net reaches only gates"
    assert gate.nearest is None and gate.distance is None
    assert result.between("g", "n1") is None and result.between("n2", "g") is None


def test_diffusion_reached_through_metal2_and_a_via(case):
    assert measure(case["through_metal2"], "n1", "n2").between("n1", "n2") == pytest.approx(2.0, abs=1e-9)

    result = measure(case["metal2_without_via"], "n1", "n2")
    assert result.nodes["n1"].reason == "no diffusion, the net reaches neither Activ nor GatPoly"
    assert result.between("n1", "n2") is None
    assert result.nodes["n2"].nearest is None


def test_diffusion_reached_from_top_metal2(case):
    assert measure(case["top_metal2"], "n1", "n2").between("n1", "n2") == pytest.approx(1.5, abs=1e-9)


def test_subcell_shapes_count_and_its_labels_do_not(case):
    assert measure(case["subcell"], "n1", "n2").between("n1", "n2") == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(spacing.SpacingError, match="no label n9 in bp_case"):
        measure(case["subcell"], "n1", "n9")


def test_touching_and_overlapping_regions_are_zero_apart():
    box = db.Region(db.Box(0, 0, 500, 500))
    assert spacing._least(box, db.Region(db.Box(500, 0, 900, 500))) == 0
    assert spacing._least(box, db.Region(db.Box(500, 500, 900, 900))) == 0
    assert spacing._least(box, db.Region(db.Box(100, 100, 900, 900))) == 0
    assert spacing._least(box, db.Region(db.Box(800, 900, 900, 1000))) == 500


# label errors

@pytest.mark.parametrize("name, nodes, message", [
    ("across_1p00", ("n1", "n7"), "no label n7 in bp_case"),
    ("split", ("n1", "n2"), "the labels n1 sit on 2 pieces that are not connected"),
    ("short", ("n1", "n2"), "the net of n1 also carries the label n2"),
    ("off_metal", ("n1", "n3"), r"the label n3 lies off its metal at Metal1 \(5.000, 5.000\)"),
    ("across_1p00", ("n1",), "at least two nodes"),
    ("across_1p00", ("n1", "n2", "n1"), "node n1 given more than once"),
])
def test_label_errors(case, name, nodes, message):
    with pytest.raises(spacing.SpacingError, match=message):
        measure(case[name], *nodes)


# bad input

@pytest.mark.parametrize("name, message", [
    ("missing", "no GDS at"),
    ("empty", "is empty"),
    ("garbled", "cannot read"),
    ("other_cell", r"has no cell bp_case \(top cells: bp_case_other\)"),
    ("empty_cell", "cell bp_case in .* has no shapes"),
])
def test_bad_gds_fails(case, tmp_path, capsys, name, message):
    path = case.get(name, tmp_path / "missing.gds")
    with pytest.raises(spacing.SpacingError, match=message):
        measure(path, "n1", "n2")
    assert spacing.main([CELL, "n1", "n2", "--gds", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("spacing: ")


def test_command_prints_pairs_and_neighbours(case, capsys):
    assert spacing.main([CELL, "n1", "n2", "g", "--gds", str(case["transistor"])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split() for line in lines[1:4]] == [["n1", "n2", "0.450"], ["n1", "g", "-"], ["n2", "g", "-"]]
    assert lines[-1].split() == ["g", "no", "diffusion,", "the", "net", "reaches", "only", "gates"]


def test_unknown_node_fails_the_command(case, capsys):
    assert spacing.main([CELL, "n1", "n7", "--gds", str(case["across_1p00"])]) == 1
    assert "no label n7" in capsys.readouterr().err


# library leaves, written afresh

@pytest.fixture(scope="module")
def leaves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing_leaves")
    return {name: gds_writer.write(name, folder / f"{name}.gds") for name in LEAVES}


@pytest.mark.parametrize("cell", list(LEAVES))
def test_leaf_nodes_agree_with_a_separation_check(leaves, cell):
    result = spacing.measure(leaves[cell], cell, LEAVES[cell])
    for node in result.nodes.values():
        assert not node.reason
        assert node.distance == min(d for pair, d in result.pairs.items() if node.name in pair)

    # klayout's own Euclidean check, as a second way of measuring every pair, gives whole database units
    for (first, second), distance in result.pairs.items():
        near = result.nodes[first].diffusion.separation_check(
            result.nodes[second].diffusion, 100_000, False, db.Metrics.Euclidian)
        assert distance > 0
        assert distance == pytest.approx(min(pair.distance() for pair in near.each()) * 0.001, abs=0.0005)
