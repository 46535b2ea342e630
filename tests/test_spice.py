import pytest

from bridgepads import spice

DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 {value}
.control
op
let vb = v(b)
print vb
quit
.endc
.end
"""


def divider(value, title="* divider"):
    return title + "\n" + DECK.replace("{value}", value).split("\n", 1)[1]


def vb(log):
    return spice.figures(log)["vb"]


def test_a_clean_run_of_the_same_deck_is_read_again(tmp_path):
    first = spice.run_again(divider("1k"), tmp_path, "divider")
    assert vb(first) == pytest.approx(0.5)
    # a changed log shows that it was read and not rerun; comment lines do not count
    (tmp_path / "divider.out").write_text(first.replace("vb = 5.0", "vb = 4.0"))
    assert vb(spice.run_again(divider("1k", "* divider, new title"), tmp_path, "divider")) == pytest.approx(0.4)


def test_a_changed_deck_runs_again(tmp_path):
    spice.run_again(divider("1k"), tmp_path, "divider")
    assert vb(spice.run_again(divider("3k"), tmp_path, "divider")) == pytest.approx(0.75)


def test_a_failed_or_cut_log_is_never_read_again(tmp_path):
    spice.run_again(divider("1k"), tmp_path, "divider")
    (tmp_path / "divider.out").write_text("vb = 4.0\nError: something\nngspice-45 done\n")
    assert vb(spice.run_again(divider("1k"), tmp_path, "divider")) == pytest.approx(0.5)
    (tmp_path / "divider.out").write_text("vb = 4.0\n")
    assert vb(spice.run_again(divider("1k"), tmp_path, "divider")) == pytest.approx(0.5)


def test_frozen_copies_are_named_by_their_contents(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    includes, digest = spice.frozen_copies([netlist], tmp_path / "work")
    copy = tmp_path / "work" / f"cells_{digest}" / "cell.spice"
    assert includes == f".include {copy}\n" and copy.read_text() == netlist.read_text()
    netlist.write_text(".subckt cell a b\n.ends\n")
    assert spice.frozen_copies([netlist], tmp_path / "work")[1] != digest
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.frozen_copies([tmp_path / "missing.spice"], tmp_path / "work")
