"""The one parameter file that the schematic, the layout and the benches read."""

import os
import tomllib
from pathlib import Path

from rhomatch.kit import check_finite

DEFAULT = Path(__file__).resolve().parent.parent / "params" / "tia.toml"

# key: (kind, least value)
SCHEMA = {
    "feedback": {
        "rf_unit_w_um": (float, 1.0),
        "rf_unit_l_um": (float, 0.5),
        "rf_units": (int, 1),
        "rf_dummies": (int, 1),
        "cf_unit_um": (float, 1.14),
        "cf_units": (int, 1),
        "cf_dummies": (int, 1),
    },
    "input": {
        "unit_w_um": (float, 0.15),
        "unit_l_um": (float, 0.13),
        "unit_ng": (int, 1),
        "units": (int, 1),
        "dummies": (int, 1),
    },
    "load": {
        "unit_w_um": (float, 0.15),
        "unit_l_um": (float, 0.13),
        "unit_ng": (int, 1),
        "diode_units": (int, 1),
        "load_units": (int, 1),
        "dummies": (int, 1),
    },
    "bias": {
        "n_unit_w_um": (float, 0.15),
        "n_unit_l_um": (float, 0.13),
        "n_unit_ng": (int, 1),
        "diode_units": (int, 1),
        "k": (int, 2),
        "sink_units": (int, 1),
        "p_unit_w_um": (float, 0.15),
        "p_unit_l_um": (float, 0.13),
        "p_unit_ng": (int, 1),
        "p_units": (int, 1),
        "rs_units": (int, 1),
        "dummies": (int, 1),
    },
    "startup": {
        "sense_w_um": (float, 0.15),
        "sense_l_um": (float, 0.13),
        "pullup_w_um": (float, 0.15),
        "pullup_l_um": (float, 0.13),
        "kick_w_um": (float, 0.15),
        "kick_l_um": (float, 0.13),
    },
}


class ParamError(ValueError):
    pass


def path():
    return Path(os.environ.get("RHOMATCH_PARAMS", DEFAULT))


def load(file=None):
    """Read and check the parameter file; every key of SCHEMA must be there."""
    file = Path(file) if file else path()
    try:
        text = file.read_text()
    except FileNotFoundError:
        raise ParamError(f"parameter file {file} is missing") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamError(f"parameter file {file} can't be read: {error}") from None
    for section, keys in SCHEMA.items():
        if section not in data:
            raise ParamError(f"parameter file {file} has no [{section}] table")
        for key, (kind, least) in keys.items():
            if key not in data[section]:
                raise ParamError(f"parameter file {file} has no {section}.{key}")
            value = data[section][key]
            if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
                raise ParamError(f"{section}.{key} in {file} must be a whole number, got {value!r}")
            if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise ParamError(f"{section}.{key} in {file} must be a number, got {value!r}")
            if kind is float:
                # TOML has nan and inf, which pass the least value's comparison
                check_finite(ParamError, **{f"{section}.{key} in {file}": value})
            if value < least:
                raise ParamError(f"{section}.{key} in {file} is {value}, below {least}")
    return data
