import tomllib

from rhomatch import params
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
