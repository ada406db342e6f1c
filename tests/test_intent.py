import tomllib

from tia import params
from rhomatch.patterns import check_row, common_centroid_row


def test_feedback_intent_matches_the_sized_rows(root):
    intent = tomllib.loads((root / "cells" / "tia_feedback.toml").read_text())
    value = params.load()["feedback"]
    arrays = {array["name"]: array for array in intent["array"]}
    expected = {
        "rf": common_centroid_row({"P": value["rf_units"], "N": value["rf_units"]},
                                  dummies=value["rf_dummies"]),
        "cf": common_centroid_row({"P": value["cf_units"], "N": value["cf_units"]},
                                  dummies=value["cf_dummies"]),
    }
    for name, row in expected.items():
        check_row(arrays[name]["pattern"])
        assert arrays[name]["pattern"] == row


def sized_rows():
    value = params.load()
    pair, load, bias = value["input"], value["load"], value["bias"]
    return {
        ("tia_input_pair", "input"): common_centroid_row(
            {"P": pair["units"], "N": pair["units"]}, dummies=pair["dummies"]),
        ("tia_load_mirror", "mirror"): common_centroid_row(
            {"P": load["load_units"], "N": load["load_units"], "M": load["diode_units"]},
            dummies=load["dummies"]),
        ("tia_bias", "pair"): common_centroid_row(
            {"A": bias["diode_units"], "B": bias["k"] * bias["diode_units"]}, dummies=bias["dummies"]),
        ("tia_bias", "sink"): common_centroid_row({"S": bias["sink_units"], "T": 1},
                                                  dummies=bias["dummies"]),
        ("tia_bias", "pmos_pair"): common_centroid_row(
            {"A": bias["p_units"], "B": bias["p_units"]}, dummies=bias["dummies"]),
        ("tia_bias", "rs"): common_centroid_row({"R": bias["rs_units"]}, dummies=bias["dummies"]),
    }


def test_mos_cell_intents_match_the_sized_rows(root):
    for (cell, name), row in sized_rows().items():
        intent = tomllib.loads((root / "cells" / f"{cell}.toml").read_text())
        arrays = {array["name"]: array for array in intent["array"]}
        check_row(arrays[name]["pattern"])
        assert arrays[name]["pattern"] == row, (cell, name)


def test_every_guard_ring_encloses_named_arrays(root):
    for cell in ("tia_input_pair", "tia_load_mirror", "tia_bias"):
        intent = tomllib.loads((root / "cells" / f"{cell}.toml").read_text())
        names = {array["name"] for array in intent["array"]}
        assert intent["guard"], cell
        for ring in intent["guard"]:
            assert ring["tie"] in ("ptap1", "ntap1")
            assert set(ring["encloses"]) <= names, (cell, ring["encloses"])
