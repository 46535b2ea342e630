import pytest

from bridgepads import ROOT

from conftest import load_case

study = load_case(ROOT / "scripts/glitch_step.py")
DECK = (ROOT / "benches/out_standard.sp").read_text()


def result(variant, glitch_pct, corner="typ", load="30p", start="p0_n1"):
    return {"corner": corner, "load": load, "start": start, "variant": variant, "glitch_pct": glitch_pct,
            "points": 10}


def runs(deck, off, fine=None, **where):
    found = [result("deck", deck, **where), result("off", off, **where)]
    return found + ([result("fine", fine, **where)] if fine is not None else [])


def test_a_deck_run_just_over_the_row_fails():
    over, _, _ = study.verdict(study.tabulate(runs(10.01, 0.002)))
    assert len(over) == 1
    over, _, _ = study.verdict(study.tabulate(runs(10.0, 0.002)))
    assert over == []


def test_flips_with_the_control_off_are_counted_but_do_not_fail():
    rows = study.tabulate(runs(0.002, 50.3, corner="fs") + runs(0.002, 0.002, corner="sf"))
    over, off_over, apart = study.verdict(rows)
    assert (over, apart) == ([], [])
    assert [row["corner"] for row in off_over] == ["fs"]
    text = study.report(rows, "schematic", ["sf", "fs"])
    assert "With the step control off, 1 of 2 runs read over" in text
    assert "With the deck's step control, 0 of 2 runs" in text
    # the table follows the given corner order
    assert text.index("\nsf ") < text.index("\nfs ")


def test_deck_and_fine_must_agree_in_both_orders():
    for deck, fine in ((0.0020, 0.0023), (0.0023, 0.0020)):
        _, _, apart = study.verdict(study.tabulate(runs(deck, deck, fine)))
        assert len(apart) == 1
    for deck, fine in ((0.0020, 0.00219), (0.00219, 0.0020)):
        _, _, apart = study.verdict(study.tabulate(runs(deck, deck, fine)))
        assert apart == []
    # a flip that only the deck's step shows is a disagreement
    _, _, apart = study.verdict(study.tabulate(runs(50.1, 50.1, 0.002)))
    assert len(apart) == 1


def test_figures_under_the_floor_agree():
    assert study.agree(0.0004, 0.0009)
    assert not study.agree(0.0004, 0.0011)


def test_missing_or_doubled_runs_fail():
    with pytest.raises(study.StudyError, match="off run is missing"):
        study.tabulate([result("deck", 0.002)])
    with pytest.raises(study.StudyError, match="deck run is there twice"):
        study.tabulate(runs(0.002, 0.002) + [result("deck", 0.002)])


def test_the_cut_deck_runs_one_start_of_the_1_ms_ramp():
    text = study.glitch_deck(DECK, 1, "deck", 3.3, extracted=True)
    control = text[text.index(".control"):]
    assert "foreach ramp 1m\n" in control and "foreach p_set 1\n" in control
    assert "alterparam osc_on=1\n" in control and 'set io_volts = "3.3"' in control
    assert "write glitch_" not in control and "* leak runs" not in control and "* gate runs" not in control
    assert "xdut.xls_p_x" in text and "xdut.xls_p.x" not in text


def test_the_variants_change_only_the_step_control():
    off = study.glitch_deck(DECK, 0, "off", 3.3)
    assert "alterparam osc_on=1\n" not in off and "alterparam osc_on=0\n" in off
    fine = study.glitch_deck(DECK, 0, "fine", 3.3)
    assert fine.count(study.FINE_SINE) == 2 and study.FAST_SINE not in fine
    with pytest.raises(study.StudyError, match="unknown variant"):
        study.glitch_deck(DECK, 0, "coarse", 3.3)


def test_a_deck_without_its_glitch_runs_or_step_control_fails():
    with pytest.raises(study.StudyError, match="no glitch runs"):
        study.glitch_deck(DECK.replace("* glitch runs", "* other runs"), 0, "deck", 3.3)
    with pytest.raises(study.StudyError, match="expected once"):
        study.glitch_deck(DECK.replace(study.FAST_SINE, "sin(2e9*time)"), 0, "fine", 3.3)
