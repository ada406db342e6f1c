import pytest

from rhomatch import spice
from rhomatch.resistor import ResistorError, rppd_model, rppd_ohms
from tia import extraction, params

def test_hand_value_of_one_unit():
    model = rppd_model()
    assert model == {"rsh": 260.0, "dw_um": pytest.approx(0.012), "end_ohm_um": pytest.approx(35.0),
                     "contact_ohm_um": pytest.approx(4.5)}
    assert rppd_ohms(2.0, 8.05) == pytest.approx(260 * 8.05 / 2.012 + 35, rel=1e-9)
    assert rppd_ohms(2.0, 8.05, postsim=True) == pytest.approx(260 * 8.05 / 2.012 + 35 - 4.5, rel=1e-9)


def test_unknown_corner_fails():
    with pytest.raises(ResistorError, match="res_nokit"):
        rppd_model("nokit")


def test_schematic_rf_against_hand_value(root, tmp_path):
    value = params.load()["feedback"]
    hand = value["rf_units"] * rppd_ohms(value["rf_unit_w_um"], value["rf_unit_l_um"])
    netlist = root / "build" / "netlist" / "tia_feedback.spice"
    assert netlist.exists(), "run make first"
    found = extraction.figures(netlist, tmp_path)
    for half in ("rfp", "rfn"):
        assert found[half] == pytest.approx(hand, rel=0.01)
        assert found[half] != pytest.approx(hand * 1.012, rel=0.01)
    assert 4000 < hand < 4600


def test_unprinted_value_fails():
    with pytest.raises(spice.SpiceError, match="no value for zt"):
        spice.value("rfp = 4.3e+03\n", "zt")
