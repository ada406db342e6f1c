from pathlib import Path

import pytest

from tia import params
from tia.params import ParamError

GOOD = (Path(__file__).resolve().parent.parent / "params" / "tia.toml").read_text()


def test_project_file_loads():
    value = params.load()["feedback"]
    assert value["rf_units"] == 4 and value["rf_unit_w_um"] >= 1.0


def test_missing_file(tmp_path):
    with pytest.raises(ParamError, match="missing"):
        params.load(tmp_path / "none.toml")


def test_garbled_file(root):
    with pytest.raises(ParamError, match="can't be read"):
        params.load(root / "tests" / "cases" / "garbled.toml")


@pytest.mark.parametrize("key", ["rf_units", "cf_unit_um", "rf_dummies"])
def test_missing_key(tmp_path, key):
    file = tmp_path / "p.toml"
    file.write_text("\n".join(line for line in GOOD.splitlines() if not line.startswith(key)))
    with pytest.raises(ParamError, match=f"feedback.{key}"):
        params.load(file)


def test_missing_table(tmp_path):
    file = tmp_path / "p.toml"
    file.write_text("[other]\nx = 1\n")
    with pytest.raises(ParamError, match=r"\[feedback\]"):
        params.load(file)


@pytest.mark.parametrize("line, message", [
    ("rf_units = 4.5", "whole number"),
    ("rf_units = true", "whole number"),
    ("rf_unit_w_um = \"2u\"", "must be a number"),
    ("rf_unit_w_um = 0.99", "below 1.0"),
    ("rf_dummies = 0", "below 1"),
    ("rf_unit_l_um = nan", r"feedback.rf_unit_l_um in .* must be a finite number"),
    ("cf_unit_um = inf", r"feedback.cf_unit_um in .* must be a finite number"),
    ("rf_unit_w_um = -inf", r"feedback.rf_unit_w_um in .* must be a finite number"),
])
def test_bad_values(tmp_path, line, message):
    key = line.split()[0]
    text = "\n".join(line if l.startswith(key + " ") else l for l in GOOD.splitlines())
    file = tmp_path / "p.toml"
    file.write_text(text)
    with pytest.raises(ParamError, match=message):
        params.load(file)


def test_environment_names_the_file(tmp_path, monkeypatch):
    file = tmp_path / "p.toml"
    file.write_text(GOOD.replace("rf_units = 4", "rf_units = 2"))
    monkeypatch.setenv("RHOMATCH_PARAMS", str(file))
    assert params.load()["feedback"]["rf_units"] == 2
