import pytest

from bridgepads import values
from bridgepads.datasheet import COLUMNS

ROWS = {"standard_tnov_r": {"unit": "ns"}, "standard_hiz_leak": {"unit": "uA"}}
HEAD = ",".join(COLUMNS)


def write(path, lines, comment="# made by: make bench-values"):
    path.write_text("\n".join(([comment] if comment else []) + [HEAD] + lines) + "\n")
    return path


def entries(path):
    return values.read_values(path)


BASE = ["standard_tnov_r,typ cload=30p,0.7241,ns,layout", "standard_hiz_leak,typ cload=30p,0.00178,uA,layout"]


def test_equal_files_agree(tmp_path):
    committed = write(tmp_path / "a.csv", BASE)
    fresh = write(tmp_path / "b.csv", BASE + ["schmitt_vt_rise,typ,60.1,%,layout"], comment="")
    assert values.differences(entries(committed), entries(fresh), ROWS) == []


@pytest.mark.parametrize("fresh_value, agrees", [
    ("0.7241", True), ("0.7312", True), ("0.7316", False), ("0.7166", False),
])
def test_one_percent_or_the_printed_step(tmp_path, fresh_value, agrees):
    committed = write(tmp_path / "a.csv", BASE)
    fresh = write(tmp_path / "b.csv", [BASE[0].replace("0.7241", fresh_value), BASE[1]])
    assert (values.differences(entries(committed), entries(fresh), ROWS) == []) is agrees
    # the same in the other order
    assert (values.differences(entries(fresh), entries(committed), ROWS) == []) is agrees


def test_missing_and_extra_points_fail(tmp_path):
    committed = write(tmp_path / "a.csv", BASE)
    fewer = write(tmp_path / "b.csv", BASE[:1])
    more = write(tmp_path / "c.csv", BASE + ["standard_tnov_r,slow cload=50p,2.9,ns,layout"])
    assert "not in the run" in values.differences(entries(committed), entries(fewer), ROWS)[0]
    assert "not in the committed file" in values.differences(entries(committed), entries(more), ROWS)[0]


def test_rows_of_the_bench_that_the_committed_file_lacks_fail(tmp_path):
    rows = {name: dict(row, figure=f"out_standard.{name}") for name, row in ROWS.items()}
    empty = write(tmp_path / "a.csv", [])
    fresh = write(tmp_path / "b.csv", BASE)
    assert len(values.differences(entries(empty), entries(fresh), rows, bench="out_standard")) == 2
    assert values.differences(entries(empty), entries(empty), rows, bench="out_standard") == []


def test_other_netlist_fails(tmp_path):
    committed = write(tmp_path / "a.csv", BASE)
    fresh = write(tmp_path / "b.csv", [BASE[0].replace("layout", "schematic"), BASE[1]])
    assert "schematic" in values.differences(entries(committed), entries(fresh), ROWS)[0]


@pytest.mark.parametrize("text", ["", "row,where\n", f"{HEAD}\nstandard_tnov_r,typ,fast,ns,layout\n"])
def test_garbled_or_empty_files_fail(tmp_path, text):
    bad = tmp_path / "bad.csv"
    bad.write_text(text)
    good = write(tmp_path / "a.csv", BASE)
    assert values.main([str(good), str(bad)]) == 1
    assert values.main([str(bad), str(good)]) == 1


def test_missing_file_fails(tmp_path):
    good = write(tmp_path / "a.csv", BASE)
    assert values.main([str(good), str(tmp_path / "none.csv")]) == 1


def test_command_agrees_on_equal_files(tmp_path):
    committed = write(tmp_path / "a.csv", BASE)
    assert values.main([str(committed), str(committed)]) == 0
