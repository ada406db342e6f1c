import pytest

from rhomatch.capacitor import CapacitorError, CapacitorRow, least_side
from rhomatch.kit import rule
from rhomatch.patterns import PatternError
from rhomatch.resistor import ResistorError, ResistorRow

ROW = list("DPNNPD")


def test_narrow_resistor_unit_is_refused():
    with pytest.raises(ResistorError, match="at least 1 um"):
        ResistorRow(None, ROW, 0.99, 8.0, 1.0)


def test_resistor_row_without_dummies_is_refused():
    with pytest.raises(PatternError, match="missing dummy"):
        ResistorRow(None, list("PNNP"), 2.0, 8.0, 1.0)


def test_small_capacitor_unit_is_refused():
    with pytest.raises(CapacitorError, match="below the kit's least 1.14 um \\(Mim.a\\)"):
        CapacitorRow(None, ROW, rule("Mim_a") - 0.01, 2.4)


def test_tight_capacitor_gap_is_refused():
    side = 1.8
    least = 2 * rule("Mim_c") + rule("Mn_b")
    with pytest.raises(CapacitorError, match="closer than the kit allows"):
        CapacitorRow(None, ROW, side, least - 0.005)


def test_capacitor_unit_just_under_the_least_area_is_refused():
    assert rule("Mim_a") ** 2 < rule("Mim_f")
    with pytest.raises(CapacitorError, match="least area"):
        CapacitorRow(None, ROW, rule("Mim_a"), 2.4)


def test_least_side_meets_width_and_area():
    side = least_side()
    assert side >= rule("Mim_a") and side * side >= rule("Mim_f")
    assert (side - 0.005) ** 2 < rule("Mim_f")
