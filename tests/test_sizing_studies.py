import pytest

from bridgepads import ROOT

from conftest import load_case

pair = load_case(ROOT / "scripts/size_output_pair.py")
detector = load_case(ROOT / "scripts/size_vdd_detect.py")


# output pair

def bank(values, prefix="n"):
    return {f"{prefix}{fingers}": value for fingers, value in enumerate(values, start=1)}


@pytest.mark.parametrize("values, least", [
    ((1.0e-3, 2.0e-3, 2.999e-3, 3.0e-3), 4),
    ((1.0e-3, 2.0e-3, 3.001e-3, 4.0e-3), 3),
])
def test_least_fingers_just_inside_and_past(values, least):
    assert pair.least_fingers(bank(values), "n", len(values), "here") == least


@pytest.mark.parametrize("values, message", [
    ((1e-3, 2e-3, 2.5e-3), "carry only"),
    ((1e-3, 0.9e-3, 4e-3), "do not rise"),
    ((0.0, 1e-3, 4e-3), "do not rise"),
])
def test_least_fingers_fails_on_a_short_or_garbled_bank(values, message):
    with pytest.raises(pair.SizingError, match=message):
        pair.least_fingers(bank(values), "n", len(values), "here")


@pytest.mark.parametrize("rows", [[("a", 0.3), ("b", 0.4)], [("b", 0.4), ("a", 0.3)]])
def test_worst_in_both_orders(rows):
    assert pair.worst(rows, key=lambda row: row[1]) == ("b", 0.4)


def test_load_must_be_in_pf():
    assert pair.farads("30p") == pytest.approx(30e-12)
    with pytest.raises(pair.SizingError, match="not in pF"):
        pair.farads("30f")


# vdd detector

@pytest.mark.parametrize("rows", [
    [("x", 0.70, 0.15, 300.0, True), ("y", 0.60, 0.12, 800.0, False)],
    [("y", 0.60, 0.12, 800.0, False), ("x", 0.70, 0.15, 300.0, True)],
])
def test_detector_summary_picks_each_worst_in_both_orders(rows):
    (rise, rise_at), (fall, fall_at), (current, current_at), missed = detector.summary(rows)
    assert (rise, rise_at) == (0.70, "x") and (fall, fall_at) == (0.12, "y")
    assert (current, current_at) == (800.0, "y") and missed == ["y"]


def entry(rise=None, fall=None, current=None, missed=()):
    rise = detector.VDD_LOWEST - detector.MARGIN_AIM if rise is None else rise
    fall = detector.FALL_AIM if fall is None else fall
    current = detector.STANDING_AIM_PA if current is None else current
    return (rise, "p"), (fall, "p"), (current, "p"), list(missed)


def test_detector_aims_just_inside_and_past():
    assert detector.meets_aims(entry())
    assert not detector.meets_aims(entry(rise=detector.VDD_LOWEST - detector.MARGIN_AIM + 0.001))
    assert not detector.meets_aims(entry(fall=detector.FALL_AIM - 0.001))
    assert not detector.meets_aims(entry(current=detector.STANDING_AIM_PA + 1))
    assert not detector.meets_aims(entry(missed=["p"]))
    assert detector.pick({"inside": entry(), "past": entry(fall=0.0)}) == "inside"
    assert detector.pick({"past": entry(fall=0.0), "missed": entry(missed=["p"])}) is None


def test_detector_pick_balances_the_falling_trip_against_the_standing_current():
    narrow = entry(fall=1.2 * detector.FALL_AIM, current=0.3 * detector.STANDING_AIM_PA)
    middle = entry(fall=1.5 * detector.FALL_AIM, current=0.5 * detector.STANDING_AIM_PA)
    wide = entry(fall=1.9 * detector.FALL_AIM, current=0.9 * detector.STANDING_AIM_PA)
    assert detector.pick({"narrow": narrow, "middle": middle, "wide": wide}) == "middle"


def test_detector_sizing_reads_back_what_it_writes():
    schematic = detector.subcircuit(detector.SCHEMATIC.read_text(), "vdd_detect")
    for sizing in detector.CANDIDATES.values():
        assert detector.committed_sizing(detector.apply_sizing(schematic, sizing)) == sizing


def test_detector_refuses_a_leaker_gated_by_det_n():
    schematic = detector.subcircuit(detector.SCHEMATIC.read_text(), "vdd_detect")
    sized = detector.apply_sizing(schematic, detector.CANDIDATES["leak_10u"])
    with pytest.raises(detector.SizingError, match="XP_LEAK"):
        detector.committed_sizing(sized.replace("XP_LEAK sense vddio", "XP_LEAK sense det_n"))
