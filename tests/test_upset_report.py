import pytest

from bridgepads import upset_report

HEADER = "node,state,polarity,rest_v,qcrit_fc,steps,resolution\n"


def table(tmp_path, text, name="upset.csv"):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return upset_report.read_table(path)


@pytest.mark.parametrize("first, second", [("12.5", "30.1"), ("30.1", "12.5")])
def test_least_in_both_orders(tmp_path, first, second):
    rows = table(tmp_path, f"n1,a=0,negative,1.2,{first},11,1.0113\nn2,a=1,positive,0,{second},11,1.0113\n"
                           "n3,a=0,negative,1.2,above 10 pC,1,-\n")
    lines = upset_report.leaf_section("bp_case", ["typ"], {"typ": rows}, None)
    worst = "n1" if first == "12.5" else "n2"
    assert f"The least critical charge is 12.5 fC at {worst}" in lines[3]


@pytest.mark.parametrize("text, shown", [
    ("12.34", "12.3"),
    ("above 10 pC", "above 10 pC"),
    ("above 1479 fC, node past 10 V beyond a rail", "none to 1.48e+03"),
])
def test_charge_text(tmp_path, text, shown):
    rows = table(tmp_path, f'n1,a=0,negative,1.2,"{text}",11,1.0113\n')
    assert upset_report.charge_text(rows[0]) == shown


def test_unreadable_charge_fails(tmp_path):
    rows = table(tmp_path, 'n1,a=0,negative,1.2,"above a lot",11,1.0113\n')
    with pytest.raises(upset_report.ReportError, match="unreadable critical charge"):
        upset_report.charge_text(rows[0])


def test_leaf_without_an_upset_fails(tmp_path):
    rows = table(tmp_path, "n1,a=0,negative,1.2,above 10 pC,1,-\n")
    with pytest.raises(upset_report.ReportError, match="no node upsets"):
        upset_report.leaf_section("bp_case", ["typ"], {"typ": rows}, None)


@pytest.mark.parametrize("text, message", [
    (None, "run `make upset` first"),
    ("node;state\n", "header"),
    (HEADER, "no searches"),
    (HEADER + "n1,a=0,negative,1.2,12.5\n", "fields"),
    (HEADER + "n1,a=0,negative,1.2,lots,11,1.0113\n", "is no number"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "upset.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(upset_report.ReportError, match=message):
        upset_report.read_table(path)


def test_every_leaf_has_its_row_corners():
    found = upset_report.row_corners()
    assert set(found) == set(upset_report.LEAVES)
    assert all(corners == ["typ_1p20V_1p60V_25C", "slow_1p08V_1p60V_125C"] for corners in found.values())


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "upset_schmitt"\nfigure = "upset_schmitt.qcrit_min_fc"\n')
    with pytest.raises(upset_report.ReportError, match="with its corners"):
        upset_report.row_corners(path)
