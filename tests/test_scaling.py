"""rhomatch.scaling against the worked examples of The Art of Analog Layout (Hastings), sections
7.2.1 and 7.2.2, and equations 7.4 and 7.5 against Monte Carlo runs of the kit's mismatch models."""

import math
import os
import re
import subprocess

import pytest

from rhomatch import scaling, spice
from rhomatch.capacitor import unit_farads
from rhomatch.resistor import rppd_model, rppd_ohms
from rhomatch.scaling import ScalingError

from conftest import load_script


@pytest.fixture(scope="module")
def unit_width():
    return load_script("unit_width")


# section 7.2.1: equations 7.6A and 7.6B

@pytest.mark.parametrize("r2, areal, peripheral, larger", [
    (100e3, 1.90, 2.78, "peripheral"),   # the text's example: 7.6B is the larger
    (1e3, 18.97, 12.93, "areal"),        # scaled down, 7.6A is the larger
])
def test_worked_example_takes_the_larger_of_7_6a_and_7_6b(r2, areal, peripheral, larger):
    widths = {"areal": scaling.width_areal(6, 10e3, r2),
              "peripheral": scaling.width_peripheral(6, 10e3, r2)}
    assert widths["areal"] == pytest.approx(areal, abs=0.01)
    assert widths["peripheral"] == pytest.approx(peripheral, abs=0.01)
    assert scaling.scaled_width(6, 10e3, r2) == widths[larger]


@pytest.mark.parametrize("pair", [(100e3, 200e3), (200e3, 100e3)])
def test_the_smaller_resistance_of_a_pair_counts_in_either_order(pair):
    assert scaling.scaled_width(6, 10e3, pair) == scaling.scaled_width(6, 10e3, 100e3)
    assert scaling.scaled_width(6, 10e3, pair) != scaling.scaled_width(6, 10e3, 200e3)
    assert scaling.scaled_width(6, pair, 1e3) == scaling.scaled_width(6, 100e3, 1e3)


# section 7.2.1: equations 7.4 and 7.5

@pytest.mark.parametrize("pair", [(1e3, 4e3), (4e3, 1e3)])
def test_mismatch_of_a_pair_of_two_values_is_that_of_the_smaller(pair):
    assert scaling.resistor_mismatch(2, pair, 0.1, 0.05) == scaling.resistor_mismatch(2, 1e3, 0.1, 0.05)
    assert scaling.capacitor_mismatch(pair, 3e-4, 1e-3) == scaling.capacitor_mismatch(1e3, 3e-4, 1e-3)


def test_equation_7_5_at_a_hand_point():
    # sqrt(0.1 + 0.05 / 2) / (2 sqrt(1000)) = 0.353553 / 63.2456
    assert scaling.resistor_mismatch(2, 1000, 0.1, 0.05) == pytest.approx(5.5902e-3, rel=1e-4)


def test_equation_7_4_at_a_hand_point():
    # sqrt(3e-4 + 1e-2 / 10) / 10
    assert scaling.capacitor_mismatch(100, 3e-4, 1e-2) == pytest.approx(3.6056e-3, rel=1e-4)


def test_doubling_the_width_at_least_halves_the_mismatch():
    assert scaling.resistor_mismatch(4, 1e3, 0.1, 0) == pytest.approx(
        scaling.resistor_mismatch(2, 1e3, 0.1, 0) / 2)
    assert scaling.resistor_mismatch(4, 1e3, 0.1, 0.05) < scaling.resistor_mismatch(2, 1e3, 0.1, 0.05) / 2


def test_doubling_an_areal_capacitor_takes_about_30_percent_off():
    ratio = scaling.capacitor_mismatch(200, 3e-4, 0) / scaling.capacitor_mismatch(100, 3e-4, 0)
    assert ratio == pytest.approx(1 / math.sqrt(2))


@pytest.mark.parametrize("k_a, k_p", [(0.117, 0.052), (0.117, 0.0), (0.0, 0.052)])
def test_resistor_width_solves_equation_7_5(k_a, k_p):
    width = scaling.resistor_width(1e-3, 20e3, k_a, k_p)
    assert scaling.resistor_mismatch(width, 20e3, k_a, k_p) == pytest.approx(1e-3, rel=1e-9)
    if k_p == 0:
        assert width == pytest.approx(math.sqrt(k_a / 20e3) / 1e-3)
    if k_a == 0:
        assert width == pytest.approx((k_p / (20e3 * 1e-6)) ** (1 / 3))


@pytest.mark.parametrize("r2", [100e3, 1e3])
def test_with_the_kits_constants_the_width_lies_between_7_6a_and_7_6b(r2, unit_width):
    # the section: the actual width lies between the two, and the larger one matches at least
    # as well as the reference
    k = unit_width.rppd_constants()
    target = scaling.resistor_mismatch(6, 10e3, k["k_a"], k["k_p"])
    width = scaling.resistor_width(target, r2, k["k_a"], k["k_p"])
    low, high = sorted((scaling.width_areal(6, 10e3, r2), scaling.width_peripheral(6, 10e3, r2)))
    assert low < width < high
    assert scaling.resistor_mismatch(high, r2, k["k_a"], k["k_p"]) <= target


# section 7.2.2: process biases

def test_width_bias_example():
    ratio = scaling.width_ratio(2, 4, 0.1)
    assert ratio == pytest.approx(0.5122, abs=5e-5)
    assert f"{ratio:.3f}" == "0.512"
    assert abs(ratio / 0.5 - 1) == pytest.approx(0.024, abs=0.0005)
    assert scaling.width_ratio(4, 2, 0.1) == pytest.approx(1 / ratio)


def test_length_bias_example():
    ratio = scaling.length_ratio(20, 40, 0.2)
    assert ratio == pytest.approx(0.50249, abs=5e-6)
    # the text prints 0.503, which is 0.5025 rounded up
    print(f"length ratio {ratio:.5f}, the text prints 0.503")
    assert abs(ratio - 0.503) < 0.001


def test_segmented_lengths_give_exactly_one_half():
    assert scaling.length_ratio(20, 40, 0.2, segments=(1, 2)) == 0.5
    assert scaling.length_ratio(40, 20, 0.2, segments=(2, 1)) == 2.0


def test_capacitor_bias_example():
    ratio = scaling.area_ratio((10, 10), (10, 20), 0.1)
    assert ratio == pytest.approx(102.01 / 203.01)
    assert ratio == pytest.approx(0.5025, abs=5e-5)
    # the text prints 102.1 um2 and 0.5029; 10.1 squared is 102.01, so it is not recomputed
    print(f"area ratio {ratio:.5f}, the text prints 0.5029 (compared only)")


# refusals

POSITIVE = [
    (scaling.resistor_mismatch, dict(w=2, r=1e3, k_a=0.1, k_p=0.05), ["w", "r"]),
    (scaling.capacitor_mismatch, dict(c=100, k_a=3e-4, k_p=0), ["c"]),
    (scaling.resistor_width, dict(mismatch=1e-3, r=1e3, k_a=0.1, k_p=0.05), ["mismatch", "r"]),
    (scaling.width_areal, dict(w1=6, r1=10e3, r2=100e3), ["w1", "r1", "r2"]),
    (scaling.width_peripheral, dict(w1=6, r1=10e3, r2=100e3), ["w1", "r1", "r2"]),
    (scaling.scaled_width, dict(w1=6, r1=10e3, r2=100e3), ["w1", "r1", "r2"]),
    (scaling.width_ratio, dict(w1=2, w2=4, bias=0.1), ["w1", "w2"]),
    (scaling.length_ratio, dict(l1=20, l2=40, bias=0.2), ["l1", "l2"]),
]
BAD = [0, -1e-12, -1, float("nan"), float("inf"), "1", None, True]
CASES = [(function, kwargs, name, bad) for function, kwargs, names in POSITIVE
         for name in names for bad in BAD]


@pytest.mark.parametrize("function, kwargs, name, bad", CASES,
                         ids=[f"{c[0].__name__}-{c[2]}-{c[3]!r}" for c in CASES])
def test_a_value_at_or_below_zero_or_not_a_number_is_refused_by_name(function, kwargs, name, bad):
    with pytest.raises(ScalingError, match=rf"^{re.escape(name)} must"):
        function(**dict(kwargs, **{name: bad}))


@pytest.mark.parametrize("function, kwargs, names", POSITIVE, ids=[p[0].__name__ for p in POSITIVE])
def test_a_value_just_above_zero_passes(function, kwargs, names):
    for name in names:
        assert math.isfinite(function(**dict(kwargs, **{name: 1e-12})))


@pytest.mark.parametrize("pair", [(1e3, 0), (0, 1e3), (1e3, -1e-12), (1e3, "x")])
def test_a_bad_value_in_either_place_of_a_pair_is_refused(pair):
    with pytest.raises(ScalingError, match=r"^r2\[[01]\] must"):
        scaling.scaled_width(6, 10e3, pair)


def test_a_pair_of_three_is_refused():
    with pytest.raises(ScalingError, match="^r must be one value or a pair"):
        scaling.resistor_mismatch(2, (1e3, 2e3, 3e3), 0.1, 0.05)


@pytest.mark.parametrize("name, bad", [("k_a", -1e-12), ("k_p", -1e-12), ("k_a", float("nan")),
                                       ("k_p", None)])
def test_a_constant_below_zero_or_not_a_number_is_refused(name, bad):
    kwargs = dict(w=2, r=1e3, k_a=0.1, k_p=0.05)
    with pytest.raises(ScalingError, match=rf"^{name} must"):
        scaling.resistor_mismatch(**dict(kwargs, **{name: bad}))


def test_constants_both_zero_give_no_width():
    with pytest.raises(ScalingError, match="both zero"):
        scaling.resistor_width(1e-3, 1e3, 0, 0)


@pytest.mark.parametrize("bias", [float("nan"), None, "0.1"])
def test_a_bias_that_is_not_a_number_is_refused(bias):
    with pytest.raises(ScalingError, match="^bias must"):
        scaling.width_ratio(2, 4, bias)


def test_a_bias_that_leaves_nothing_is_refused_by_name():
    with pytest.raises(ScalingError, match="nothing of w1"):
        scaling.width_ratio(0.1, 4, -0.1)
    with pytest.raises(ScalingError, match="nothing of rect2 length"):
        scaling.area_ratio((10, 10), (10, 0.2), -0.2)
    assert scaling.width_ratio(0.1, 4, -0.0999) > 0


@pytest.mark.parametrize("segments", [(0, 1), (1, 1.5), (True, 1), (1,)])
def test_segments_that_are_not_whole_counts_are_refused(segments):
    with pytest.raises(ScalingError, match="segments"):
        scaling.length_ratio(20, 40, 0.2, segments=segments)


@pytest.mark.parametrize("rect", [(10,), (10, 0), (10, float("nan")), 10])
def test_a_rectangle_that_is_not_two_sides_above_zero_is_refused(rect):
    with pytest.raises(ScalingError, match="^rect1"):
        scaling.area_ratio(rect, (10, 20), 0.1)


# the kit's constants

def test_equations_7_5_and_7_4_against_monte_carlo_of_the_kit(root, tmp_path, unit_width):
    deck = (root / "scripts" / "unit_width_mc.sp").read_text()
    deck = deck.replace("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models", str(spice.models()))
    output = spice.run(deck, tmp_path)

    # one rppd unit of 2 um by 40 um: equation 7.5 on the body; the heads carry no mismatch in
    # the model and dilute it, and the ends' term (0.5 % of the sigma here) is left out
    k = unit_width.rppd_constants()
    body = rppd_model("typ_mismatch")["rsh"] * 40 / (2 + k["dw_um"])
    total = rppd_ohms(2, 40, "typ_mismatch")
    predicted = scaling.resistor_mismatch(2 + k["dw_um"], body, k["k_a"], k["k_p"]) * body / total
    assert spice.value(output, "r_mean") == pytest.approx(total, rel=0.01)
    assert spice.value(output, "r_pair_sigma") == pytest.approx(predicted, rel=0.10)

    # two 10 um x 10 um cap_cmim units: equation 7.4 on the area part, 150 fF
    c = unit_width.cmim_constants()
    predicted = scaling.capacitor_mismatch(c["area_ff_um2"] * 100, c["k_a"], c["k_p"])
    assert spice.value(output, "c_mean") == pytest.approx(unit_farads(10, "typ_mismatch"), rel=0.01)
    assert spice.value(output, "c_pair_sigma") == pytest.approx(predicted, rel=0.10)


def test_kit_constants_at_a_hand_value(unit_width):
    # rppd: 2 x 260 ohm x (1.5 %)^2 and 2 x 260 ohm x (0.01 um)^2; cap_cmim: 2 x 1 %^2 x 1.5 fF/um2
    assert unit_width.rppd_constants()["k_a"] == pytest.approx(0.117)
    assert unit_width.rppd_constants()["k_p"] == pytest.approx(0.052)
    assert unit_width.cmim_constants()["k_a"] == pytest.approx(3e-4)


def test_a_cmim_model_in_another_form_fails(unit_width, monkeypatch):
    text = unit_width.model_text("capacitors_mod_mismatch.lib")
    for old, new in (("agauss(1, 0.01,", "gauss(1, 0.01,"), ("sqrt(l*w*1e12)", "(l*w*1e12)")):
        assert old in text
        monkeypatch.setattr(unit_width, "model_text", lambda name, t=text.replace(old, new): t)
        with pytest.raises(unit_width.rf_width.ModelError, match="cap_cmim"):
            unit_width.cmim_constants()


def test_make_target_prints_the_worked_example(root):
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["make", "-s", "unit-width", "PAIR=100000 100000", "REFERENCE=6 10000"],
                            cwd=root, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "7.6A, areal fluctuations dominate:     1.897 um" in result.stdout
    assert "7.6B, peripheral fluctuations dominate: 2.785 um" in result.stdout
    assert "unit width, the larger of the two:      2.785 um, 2.785 um on the grid" in result.stdout


def test_make_target_without_a_reference_fails(root):
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["make", "-s", "unit-width", "PAIR=100000 100000"],
                            cwd=root, env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_unit_width_rounds_up_to_the_grid(unit_width):
    lines = unit_width.report((1e3, 2e3), (6, 10e3))
    assert "18.974 um, 18.975 um on the grid" in "\n".join(lines)
    assert "equations 7.6A and 7.6B take the smaller, 1000 ohm" in lines[0]
