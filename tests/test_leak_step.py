import pytest

from bridgepads import ROOT

from conftest import load_case

study = load_case(ROOT / "scripts/leak_step.py")


def result(corner, ramp, start, fine, leak_ua):
    return {"corner": corner, "ramp": ramp, "start": start, "fine": fine, "leak_ua": leak_ua, "points": 10}


def both(leaks):
    """A deck-step and a fine run for each (corner, ramp, start, deck value, fine value)."""
    found = []
    for corner, ramp, start, deck_value, fine_value in leaks:
        found += [result(corner, ramp, start, False, deck_value), result(corner, ramp, start, True, fine_value)]
    return found


def test_a_missed_pulse_moves_the_printed_figure():
    # the pulse that a 0.2 ns step once found and the deck's step did not
    rows, figures = study.compare_runs(both([
        ("typ", "10u", "p0_n1", 0.30, 557.0), ("typ", "10u", "p1_n0", 0.25, 0.26)]))
    deck_value, fine_value, moved = figures["typ"]
    assert (deck_value, fine_value) == (0.30, 557.0)
    assert moved > study.ALLOWED
    assert "must be made finer" in study.report(rows, figures, "schematic")


def test_the_printed_figure_is_the_largest_run():
    # one run moves by a third, but the corner's largest run moves by 2 %
    rows, figures = study.compare_runs(both([
        ("typ", "10u", "p0_n1", 0.300, 0.306), ("typ", "1m", "p0_n1", 0.0015, 0.0010)]))
    assert figures["typ"][2] == pytest.approx(0.006 / 0.306)
    assert max(row["change"] for row in rows) == pytest.approx(1 / 3)
    assert "step is kept" in study.report(rows, figures, "schematic")


def test_a_missing_fine_run_fails():
    with pytest.raises(study.StudyError, match="missing"):
        study.compare_runs([result("typ", "10u", "p0_n1", False, 0.3)])


def test_the_fine_deck_keeps_one_leak_run():
    deck = study.DECK.read_text()
    text = study.leak_deck(deck, "10u", 1, fine=True, extracted=True)
    assert "foreach ramp 10u\n" in text and "  foreach p_set 1\n" in text
    assert "    let step = 0.1n\n" in text and "write leak_" not in text
    assert "* glitch runs" not in text and "tran " in text
    assert "xdut.xls_p_x_n" in text and "xdut.xls_p.x" not in text
    coarse = study.leak_deck(deck, "1m", 0, fine=False)
    assert study.STEP in coarse and "xdut.xls_p.x" in coarse
