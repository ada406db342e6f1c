import pytest

from rhomatch import spice

from conftest import load_script


@pytest.fixture(scope="module")
def rf_width():
    return load_script("rf_width")


def test_formula_against_monte_carlo(root, tmp_path, rf_width):
    model = rf_width.rppd_mismatch_model()
    k = rf_width.constants(model)
    deck = (root / "scripts" / "rf_width_mc.sp").read_text()
    deck = deck.replace("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models", str(spice.models()))
    output = spice.run(deck, tmp_path)
    for width, length, name in ((1.0, 3.91, "ratio1_sigma"), (2.0, 8.05, "ratio2_sigma")):
        rf_ohms = 4 * rf_width.rppd_ohms(width, length, "typ_mismatch")
        formula = rf_width.rf_mismatch(model, k, rf_ohms, 4, width)[2]
        assert spice.value(output, name) == pytest.approx(formula, rel=0.10)


def test_wider_units_match_better(rf_width):
    model = rf_width.rppd_mismatch_model()
    k = rf_width.constants(model)
    narrow = rf_width.rf_mismatch(model, k, 4300, 4, 1.0)[2]
    wide = rf_width.rf_mismatch(model, k, 4300, 4, 2.0)[2]
    assert 1.9 < narrow / wide < 2.4


def test_project_width_meets_one_percent(rf_width, root):
    from tia import params

    value = params.load()["feedback"]
    model = rf_width.rppd_mismatch_model()
    k = rf_width.constants(model)
    rf_ohms = value["rf_units"] * rf_width.rppd_ohms(value["rf_unit_w_um"], value["rf_unit_l_um"])
    assert 3 * rf_width.rf_mismatch(model, k, rf_ohms, value["rf_units"], value["rf_unit_w_um"])[2] < 0.01


def test_heads_alone_too_large_fail(rf_width):
    model = rf_width.rppd_mismatch_model()
    with pytest.raises(ValueError, match="heads alone"):
        rf_width.rf_mismatch(model, rf_width.constants(model), 100, 4, 1.0)


def test_missing_model_value_fails(rf_width):
    with pytest.raises(rf_width.ModelError, match="smm_x"):
        rf_width.find(r"smm_x\s*=\s*([0-9.]+)", "+smm_w=0.01\n", "rppd smm_x")
