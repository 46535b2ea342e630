import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb
import pytest

from bridgepads import ROOT, hardening
from conftest import CASES, load_case

MAKE = load_case(CASES / "hardening" / "make_cases.py")
# the rules each failing case must fire, and no others
EXPECTED = {
    "gap_0p41": {"GR.c"},
    "corner_diagonal_0p42": {"GR.c"},
    "wide_ring_gap": {"GR.c"},
    "metal_break": {"GR.c"},
    # an open ring has no hole, so the device is also outside any ring
    "open_ring": {"GR.a", "GR.b"},
    "narrow_ring": {"GR.b"},
    "wrong_type": {"GR.a"},
    "one_ring": {"GR.a"},
    "pmos_one_ring": {"GR.a"},
    "foreign_well_ring": {"GR.a"},
    "tp_nmos_10p01": {"TP.a"},
    "tp_two_ties_20p02": {"TP.a"},
    "tp_pmos_10p01": {"TP.a"},
    # the PMOS's own well has no tie, so the well's potential is unknown too
    "tp_other_well": {"TP.a", "WS.a"},
    "ws_4p99": {"WS.a"},
    "ws_4p99_swapped": {"WS.a"},
    "ws_diagonal_4p95": {"WS.a"},
    "ws_unlabelled": {"WS.a"},
    "ws_unknown_net": {"WS.a"},
    "ws_no_tie": {"WS.a"},
    "ws_both": {"WS.b"},
}
MARKER_LINE = re.compile(r"^(\S+) (\S+) at \((-?[\d.]+), (-?[\d.]+)\) um: .+$")

# the deck runs of this file, two at a time; each names its GDS case and the cell asked for
RUNS = {
    "clean": (MAKE.CLEAN, MAKE.CLEAN),
    "faults": (MAKE.FAULTS, MAKE.FAULTS),
    "empty": ("empty", "bp_case_empty"),
    "zero_bytes": ("zero_bytes", "bp_case_zero_bytes"),
    "garbled": ("garbled", "bp_case_garbled"),
    "no_top": ("no_top", "bp_case_no_top"),
}


def command(cell, gds, report):
    return [sys.executable, "-m", "bridgepads.hardening", cell, "--gds", str(gds), "--report", str(report)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hardening")

    def one(name):
        case, cell = RUNS[name]
        gds = MAKE.make(case, folder)
        report = folder / f"{cell}.lyrdb"
        result = subprocess.run(command(cell, gds, report), cwd=ROOT, capture_output=True, text=True)
        return name, (result, report, cell)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, RUNS))


def in_slot(markers, index):
    left, bottom, right, top = MAKE.slot_box(index)
    return [marker for marker in markers if left <= marker.x < right and bottom <= marker.y < top]


# passing layouts

def test_clean_cell_passes(runs):
    result, report, cell = runs["clean"]
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{cell}: 0 markers" in result.stdout
    assert "0 not checked" in result.stdout


@pytest.mark.parametrize("index, case", list(enumerate(MAKE.PASSING)), ids=MAKE.PASSING)
def test_passing_case_has_no_marker(runs, index, case):
    _, report, cell = runs["clean"]
    markers, _ = hardening.read_report(report, cell)
    assert in_slot(markers, index) == []


def test_report_has_every_rule_even_when_empty(runs):
    _, report, _ = runs["clean"]
    database = rdb.ReportDatabase("check")
    database.load(str(report))
    assert [category.name() for category in database.each_category()] == list(hardening.RULES)
    assert database.num_items() == 0


# failing layouts, each in its own slot of one cell

def test_every_failing_case_has_its_rules():
    assert set(EXPECTED) == set(MAKE.FAILING)


@pytest.mark.parametrize("index, case", list(enumerate(MAKE.FAILING)), ids=MAKE.FAILING)
def test_failing_case_fires_its_rules_only(runs, index, case):
    _, report, cell = runs["faults"]
    markers, _ = hardening.read_report(report, cell)
    assert {marker.rule for marker in in_slot(markers, index)} == EXPECTED[case]


def test_faults_exit_1_with_one_line_per_marker(runs):
    result, report, cell = runs["faults"]
    assert result.returncode == 1
    markers, _ = hardening.read_report(report, cell)
    lines = [line for line in result.stdout.splitlines() if MARKER_LINE.match(line)]
    assert len(lines) == len(markers) > 0
    assert all(line.startswith(f"{cell} ") for line in lines)
    slots = len(MAKE.FAILING)
    assert sum(len(in_slot(markers, index)) for index in range(slots)) == len(markers)


def test_tie_distance_marker_is_the_far_sliver(runs):
    _, report, cell = runs["faults"]
    markers, _ = hardening.read_report(report, cell)
    index = MAKE.FAILING.index("tp_nmos_10p01")
    left, bottom = MAKE.slot_box(index)[:2]
    (marker,) = in_slot(markers, index)
    assert (marker.x - left, marker.y - bottom) == pytest.approx((16.005, 6.0), abs=1e-6)


def test_run_folder_per_cell(runs):
    _, report, cell = runs["faults"]
    assert (report.parent / cell / "klayout.log").is_file()


# inputs the deck must refuse

@pytest.mark.parametrize("name", MAKE.BROKEN)
def test_broken_gds_is_not_checked(runs, name):
    result, report, cell = runs[name]
    assert result.returncode == 1
    assert f"hardening: {cell}: not checked: klayout exited 1" in result.stderr
    assert "0 markers in 0 cells checked, 1 not checked" in result.stdout
    assert not report.exists()


def test_empty_gds_says_why(runs):
    result = runs["empty"][0]
    assert "has no shapes" in result.stderr


# the runner's own checks, against a stand-in for klayout

FAKE_KLAYOUT = """#!{python}
import os, shutil, sys
report = next(arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("report="))
if os.environ.get("FAKE_REPORT"):
    shutil.copy(os.environ["FAKE_REPORT"], report)
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "klayout"
    script.write_text(FAKE_KLAYOUT.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))
    gds = tmp_path / "bp_case.gds"
    gds.write_bytes(b"stand-in")
    return tmp_path, gds


def report_with(path, cell="bp_case", rules=hardening.RULES, shapeless=False):
    database = rdb.ReportDatabase("hardening")
    database.top_cell_name = cell
    top = database.create_cell(cell)
    for rule in rules:
        category = database.create_category(rule)
        if shapeless and rule == "GR.a":
            database.create_item(top.rdb_id(), category.rdb_id()).add_value("no shape")
    database.save(str(path))
    return path


def check(tmp_path, gds, capsys):
    status = hardening.main(["bp_case", "--gds", str(gds), "--report", str(tmp_path / "out" / "bp_case.lyrdb")])
    return status, capsys.readouterr()


def test_fake_clean_report_passes(fake, monkeypatch, capsys):
    tmp_path, gds = fake
    monkeypatch.setenv("FAKE_REPORT", str(report_with(tmp_path / "source.lyrdb")))
    status, out = check(tmp_path, gds, capsys)
    assert status == 0, out.err


def test_report_marker_place_from_an_edge_pair(tmp_path):
    database = rdb.ReportDatabase("hardening")
    database.top_cell_name = "bp_case"
    top = database.create_cell("bp_case")
    for rule in hardening.RULES:
        category = database.create_category(rule)
        if rule == "WS.a":
            item = database.create_item(top.rdb_id(), category.rdb_id())
            item.add_value(db.DEdgePair(db.DEdge(1.0, 0.0, 1.0, 2.0), db.DEdge(3.0, 2.0, 3.0, 0.0)))
            item.add_value("too close")
    database.save(str(tmp_path / "r.lyrdb"))
    (marker,) = hardening.read_report(tmp_path / "r.lyrdb", "bp_case")[0]
    assert (marker.rule, marker.x, marker.y, marker.note) == ("WS.a", 2.0, 1.0, "too close")


@pytest.mark.parametrize("setup, message", [
    ("no_klayout", "klayout is not on PATH"),
    ("exit_2", "klayout exited 2"),
    ("no_report", "no report at"),
    ("garbled_report", "unreadable report"),
    ("missing_category", "has categories"),
    ("extra_category", "has categories"),
    ("other_cell", "is for cell 'bp_other'"),
    ("shapeless_marker", "marker without a shape"),
    ("no_gds", "no GDS at"),
])
def test_runner_never_passes_what_it_cannot_read(fake, monkeypatch, capsys, setup, message):
    tmp_path, gds = fake
    source = tmp_path / "source.lyrdb"
    if setup == "no_klayout":
        monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    elif setup == "exit_2":
        monkeypatch.setenv("FAKE_REPORT", str(report_with(source)))
        monkeypatch.setenv("FAKE_EXIT", "2")
    elif setup == "garbled_report":
        source.write_text("<report-database><categories><category>GR.a")
        monkeypatch.setenv("FAKE_REPORT", str(source))
    elif setup == "missing_category":
        monkeypatch.setenv("FAKE_REPORT", str(report_with(source, rules=hardening.RULES[:-1])))
    elif setup == "extra_category":
        monkeypatch.setenv("FAKE_REPORT", str(report_with(source, rules=hardening.RULES + ("GR.z",))))
    elif setup == "other_cell":
        monkeypatch.setenv("FAKE_REPORT", str(report_with(source, cell="bp_other")))
    elif setup == "shapeless_marker":
        monkeypatch.setenv("FAKE_REPORT", str(report_with(source, shapeless=True)))
    elif setup == "no_gds":
        gds.unlink()
    status, out = check(tmp_path, gds, capsys)
    assert status == 1
    assert "bp_case: not checked:" in out.err and message in out.err
    assert "0 cells checked, 1 not checked" in out.out


def test_stale_report_is_removed_before_the_run(fake, capsys):
    tmp_path, gds = fake
    (tmp_path / "out").mkdir()
    stale = report_with(tmp_path / "out" / "bp_case.lyrdb")
    status, out = check(tmp_path, gds, capsys)
    assert status == 1 and "no report at" in out.err
    assert not stale.exists()


def test_gds_and_report_options_take_one_cell():
    with pytest.raises(SystemExit) as stop:
        hardening.main(["bp_a", "bp_b", "--gds", "x.gds"])
    assert stop.value.code == 2
