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
    [("x", 0.70, 0.65), ("y", 0.60, 0.40)],
    [("y", 0.60, 0.40), ("x", 0.70, 0.65)],
])
def test_detector_summary_picks_each_worst_in_both_orders(rows):
    (rise, rise_at), (fall, fall_at), (hysteresis, hysteresis_at) = detector.summary(rows)
    assert (rise, rise_at) == (0.70, "x") and (fall, fall_at) == (0.40, "y")
    assert hysteresis == pytest.approx(0.05) and hysteresis_at == "x"


def test_detector_aims_just_inside_and_past():
    aim = detector.MARGIN_AIM
    inside = ((detector.VDD_LOWEST - aim, "p"), (aim, "p"), (detector.HYSTERESIS_AIM, "p"))
    past = ((detector.VDD_LOWEST - aim + 0.001, "p"), (aim, "p"), (detector.HYSTERESIS_AIM, "p"))
    assert detector.meets_aims(inside) and not detector.meets_aims(past)
    assert detector.pick({"inside": inside, "past": past}) == "inside"
    assert detector.pick({"past": past}) is None
