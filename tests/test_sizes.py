"""Sizes, gaps and places that the row classes refuse, and the kit limits they read."""

import math

import pytest

from rhomatch import guard, kit
from rhomatch.capacitor import CapacitorError, CapacitorRow
from rhomatch.capacitor import check_units as check_caps
from rhomatch.kit import KitError, check_finite, length_param, parse_length, rule
from rhomatch.mos import MosError, MosRow
from rhomatch.resistor import ResistorError, ResistorRow, least_gap
from rhomatch.resistor import check_units as check_resistors

from test_mos import run_case

ROW = list("DABBAD")
STEP = 0.005          # the kit's grid


# kit lengths such as '0.50u'

@pytest.mark.parametrize("text, value", [
    ("0.50u", 0.5), ("1m", 1000.0), ("35n", 0.035), ("2e-6", 2.0), (" 9.99u ", 9.99),
])
def test_kit_lengths_are_read_in_um(text, value):
    assert parse_length(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "abc", "0.5x", "0.5uu", "-", None])
def test_garbled_kit_length_fails(text):
    with pytest.raises(KitError, match="not a length"):
        parse_length(text)


def test_rppd_limits_come_from_the_kit():
    assert length_param("rppd_minL") == pytest.approx(0.5)
    assert length_param("rppd_maxL") == pytest.approx(1000.0)


def test_missing_or_garbled_kit_parameter_fails(monkeypatch):
    monkeypatch.setattr(kit, "tech_params", lambda: {"rppd_minL": "half"})
    with pytest.raises(KitError, match="rppd_minL"):
        length_param("rppd_minL")
    with pytest.raises(KitError, match="no parameter rppd_maxL"):
        length_param("rppd_maxL")


# finite numbers

@pytest.mark.parametrize("first, second, named", [
    (math.nan, 1.0, "a"), (1.0, math.nan, "b"), (math.inf, -math.inf, "a"), (-math.inf, math.inf, "a"),
])
def test_the_first_bad_value_is_named(first, second, named):
    with pytest.raises(ValueError, match=rf"^{named} must be a finite number"):
        check_finite(ValueError, a=first, b=second)


@pytest.mark.parametrize("value", [True, "2.0", None, [1.0]])
def test_a_value_that_is_no_number_is_refused(value):
    with pytest.raises(ValueError, match="x must be a finite number"):
        check_finite(ValueError, x=value)


def test_finite_numbers_pass():
    check_finite(ValueError, a=0, b=-3.5, c=1e30)


ROWS = {
    "resistor": (ResistorError, lambda **v: ResistorRow(None, ROW, **v),
                 dict(width=2.0, length=8.05, gap=1.0, left=0.0, bottom=0.0)),
    "capacitor": (CapacitorError, lambda **v: CapacitorRow(None, ROW, **v),
                  dict(side=1.8, gap=2.4, left=0.0, bottom=0.0)),
    "mos": (MosError, lambda **v: MosRow(None, "nmos", ROW, fingers=2, **v),
            dict(width=5.0, length=0.13, gap=0.7, left=0.0, bottom=0.0, most_width=30.0, centre=0.0)),
    "ring": (guard.GuardError, lambda **v: guard.ring(None, "ptap1", **v),
             dict(left=0.0, bottom=0.0, right=5.0, top=5.0)),
}
CASES = [(row, name, bad) for row, (_, _, good) in ROWS.items() for name in good
         for bad in (math.nan, math.inf, -math.inf)]


@pytest.mark.parametrize("row, name, bad", CASES, ids=[f"{r}-{n}-{b}" for r, n, b in CASES])
def test_a_size_or_place_that_is_not_finite_is_refused(row, name, bad):
    error, build, good = ROWS[row]
    with pytest.raises(error, match=rf"\b{name} must be a finite number"):
        build(**dict(good, **{name: bad}))


# resistor units

def test_least_gap_is_the_salblock_spacing_of_neighbours():
    # SalBlock 0.2 um past each body and 0.42 um between them: the widest of the three needs
    assert least_gap() == pytest.approx(2 * 0.2 + 0.42)
    assert least_gap() == pytest.approx(max(2 * rule("Rppd_b") + rule("pSD_b"),
                                            2 * rule("Sal_c") + rule("Sal_b"),
                                            2 * rule("Sal_c") + rule("EXTB_b")))


@pytest.mark.parametrize("rules, gap", [
    ({"Rppd_b": 0.3, "pSD_b": 0.31, "Sal_c": 0.2, "Sal_b": 0.42, "EXTB_b": 0.31}, 0.91),
    ({"Rppd_b": 0.18, "pSD_b": 0.31, "Sal_c": 0.2, "Sal_b": 0.42, "EXTB_b": 0.6}, 1.0),
    ({"Rppd_b": 0.18, "pSD_b": 0.31, "Sal_c": 0.2, "Sal_b": 0.5, "EXTB_b": 0.31}, 0.9),
])
def test_least_gap_takes_whichever_layer_needs_most(monkeypatch, rules, gap):
    from rhomatch import resistor
    monkeypatch.setattr(resistor, "rule", lambda name: dict(rules, grid=0.005)[name])
    assert least_gap() == pytest.approx(gap)


def test_resistor_units_at_the_limits_pass():
    check_resistors(1.0, length_param("rppd_minL"), least_gap())
    check_resistors(length_param("rppd_maxW"), length_param("rppd_maxL"), 5.0)


@pytest.mark.parametrize("width, length, gap, message", [
    (2.0, 0.5 - STEP, 1.0, r"length 0.495 um is under the kit's least 0.5 um \(rppd_minL\)"),
    (2.0, 0.3, 1.0, "length 0.3 um is under"),
    (2.0, -5.0, 1.0, "length -5.0 um is under"),
    (2.0, 1000.0 + STEP, 1.0, r"length 1000.005 um is over the kit's largest 1000 um \(rppd_maxL\)"),
    (1.0 - STEP, 8.0, 1.0, "width of at least 1 um, got 0.995"),
    (1000.0 + STEP, 8.0, 1.0, r"width 1000.005 um is over .*rppd_maxW"),
    (2.0, 8.0, 0.82 - STEP, r"gap 0.815 um between rppd units is under the kit's least 0.82 um"),
    (2.0, 8.0, 0.0, "gap 0.0 um"),
    (2.0, 8.0, -1.0, "gap -1.0 um"),
])
def test_resistor_units_past_the_limits_are_refused(width, length, gap, message):
    with pytest.raises(ResistorError, match=message):
        ResistorRow(None, ROW, width, length, gap)


# capacitor units

def test_largest_capacitor_unit_passes():
    side = math.sqrt(rule("Mim_g"))
    assert side == 75.0
    check_caps(side, 2 * rule("Mim_c") + rule("Mn_b"))


@pytest.mark.parametrize("side", [75.0 + STEP, 200.0])
def test_capacitor_unit_over_the_largest_area_is_refused(side):
    with pytest.raises(CapacitorError, match=r"over the kit's largest MIM area 5625 um2 \(Mim.g\)"):
        CapacitorRow(None, ROW, side, 2.0)


# drawn by the kit's PCells

def drawn(tmp_path, **values):
    out = tmp_path / "row.gds"
    result = run_case("unit_rows.py", out, **values)
    return result, out


def measured(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(item.split("=") for item in result.stdout.split())


def test_least_resistor_units_are_drawn_as_asked(tmp_path):
    result, out = drawn(tmp_path, row="rppd", size=1.0, length=0.5, gap=least_gap())
    words = measured(result)
    assert out.is_file()
    assert words["units"] == "6" and words["body_lengths"] == "0.500"
    # the gap leaves SalBlock exactly its spacing, and the other two layers more than theirs
    assert float(words["space_SalBlock"]) == pytest.approx(rule("Sal_b"))
    assert float(words["space_pSD"]) == pytest.approx(least_gap() - 2 * rule("Rppd_b"))
    assert float(words["space_pSD"]) >= rule("pSD_b")
    assert float(words["space_EXTBlock"]) >= rule("EXTB_b")


def test_short_resistor_unit_is_not_drawn(tmp_path):
    result, out = drawn(tmp_path, row="rppd", size=1.0, length=0.5 - STEP, gap=least_gap())
    assert result.returncode != 0
    assert "rppd_minL" in result.stdout + result.stderr
    assert "Length < " not in result.stdout
    assert not out.exists()


def test_largest_capacitor_unit_is_drawn_at_the_largest_area(tmp_path):
    result, out = drawn(tmp_path, row="cmim", size=75.0)
    words = measured(result)
    assert words["units"] == "3" and float(words["mim_area"]) == pytest.approx(rule("Mim_g"))


def test_capacitor_unit_over_the_largest_area_is_not_drawn(tmp_path):
    result, out = drawn(tmp_path, row="cmim", size=75.0 + STEP)
    assert result.returncode != 0
    assert "Mim.g" in result.stdout + result.stderr
    assert not out.exists()


def test_case_script_refuses_an_unknown_row(tmp_path):
    result, out = drawn(tmp_path, row="rpoly", size=1.0)
    assert result.returncode != 0 and not out.exists()


# sizes off the kit's grid are refused, naming the grid values either side

def test_grid_values_pass_and_values_between_are_refused():
    from rhomatch.kit import check_grid
    check_grid(ValueError, a=3.0, b=3.005, c=-0.005, d=0.0)
    for value, named in ((3.001, "3 um and 3.005 um"), (3.004, "3 um and 3.005 um"),
                         (-0.002, "-0.005 um and 0 um")):
        with pytest.raises(ValueError, match=rf"^a {value:g} um is off the 0.005 um grid; the nearest "
                                             rf"values on it are {named}"):
            check_grid(ValueError, a=value)


def test_the_first_value_off_the_grid_is_named():
    from rhomatch.kit import check_grid
    with pytest.raises(ValueError, match="^b 1.0001 um"):
        check_grid(ValueError, a=1.0, b=1.0001, c=2.0002)


class Row:
    device = "nmos"


OFF_GRID = {
    "resistor width": (ResistorError, lambda v: ResistorRow(None, ROW, v, 8.0, 1.0), 3.0, "width"),
    "resistor length": (ResistorError, lambda v: ResistorRow(None, ROW, 2.0, v, 1.0), 8.0, "length"),
    "resistor gap": (ResistorError, lambda v: ResistorRow(None, ROW, 2.0, 8.0, v), 1.0, "gap"),
    "capacitor side": (CapacitorError, lambda v: CapacitorRow(None, ROW, v, 2.4), 5.0, "side"),
    "capacitor gap": (CapacitorError, lambda v: CapacitorRow(None, ROW, 5.0, v), 2.0, "gap"),
    "mos length": (MosError, lambda v: MosRow(None, "nmos", ROW, 5.0, v, 2, 0.7), 0.5, "length"),
    "mos gap": (MosError, lambda v: MosRow(None, "nmos", ROW, 5.0, 0.5, 2, v), 1.0, "gap"),
    "ring clearance": (guard.GuardError, lambda v: guard.around_row(None, "ptap1", Row(), None, "vss", v),
                       0.5, "clear"),
}


@pytest.mark.parametrize("case", list(OFF_GRID))
def test_a_size_off_the_grid_is_refused_on_either_side_of_a_grid_value(case):
    error, build, value, name = OFF_GRID[case]
    below, above = round(value - 0.001, 4), round(value + 0.001, 4)
    for bad, named in ((below, f"{value - STEP:g} um and {value:g} um"),
                       (above, f"{value:g} um and {value + STEP:g} um")):
        with pytest.raises(error, match=rf"^{name} {bad:g} um is off the 0.005 um grid; the nearest "
                                        rf"values on it are {named}"):
            build(bad)


def test_rppd_unit_off_the_grid_is_refused_rather_than_snapped():
    with pytest.raises(ResistorError, match="width 3.003 um is off the 0.005 um grid; the nearest values "
                                            "on it are 3 um and 3.005 um"):
        check_resistors(3.003, 8.0, 1.0)
    check_resistors(3.005, 8.0, 1.0)
