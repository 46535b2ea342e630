import pytest

from bridgepads import ROOT

from conftest import load_case

spread = load_case(ROOT / "scripts/rounding_spread.py")


def test_largest_change_in_both_orders():
    base = {("c", "x", "1"): ("delay", 1.0), ("c", "x", "2"): ("delay", 2.0)}
    for first, second in ((1.0001, 2.0010), (1.0010, 2.0001)):
        nudged = {("c", "x", "1"): ("delay", first), ("c", "x", "2"): ("delay", second)}
        worst, largest, flips, lines = spread.compare(base, nudged)
        assert largest["delay"] == pytest.approx(0.001)
        assert worst["delay"] == pytest.approx(max(first - 1.0, (second - 2.0) / 2))


def test_change_across_a_step_is_counted():
    base = {("c", "x", "vt"): ("spec", 50.049), ("c", "y", "vt"): ("spec", 50.02)}
    nudged = {("c", "x", "vt"): ("spec", 50.051), ("c", "y", "vt"): ("spec", 50.03)}
    worst, largest, flips, lines = spread.compare(base, nudged)
    assert flips == 1
    assert lines == ["  printed differently: c x vt: 50.0 against 50.1"]


def test_figure_missing_from_the_nudged_run_fails():
    with pytest.raises(SystemExit, match="no"):
        spread.compare({("c", "x", "vt"): ("spec", 50.0)}, {})


@pytest.mark.parametrize("text", [
    None,
    "row,where,value,unit,netlist\nschmitt_vt_rise,typ_1p20V_3p30V_25C,high,%,layout\n",
    "row;where;value\n",
    "row,where,value,unit,netlist\n",
])
def test_missing_or_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spread.DatasheetError):
        spread.bench_figures(path, "bp_schmitt")
