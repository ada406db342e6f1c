#!/usr/bin/env python3
"""Random mismatch of the TIA's Rf against rppd width, from the kit's local mismatch model."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import params  # noqa: E402
from rhomatch.kit import KitError, kit_root  # noqa: E402
from rhomatch.resistor import ResistorError, rppd_model, rppd_ohms  # noqa: E402
from rhomatch.scaling import resistor_mismatch  # noqa: E402

WIDTHS_UM = (1.0, 1.5, 2.0, 3.0)
LIMIT_3SIGMA = 0.01
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


class ModelError(RuntimeError):
    pass


def find(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise ModelError(f"{what} not found in the kit's model files")
    return float(match.group(1))


def rppd_mismatch_model():
    model = rppd_model("typ_mismatch")
    library = (kit_root() / "libs.tech" / "ngspice" / "models" / "resistors_mod_mismatch.lib").read_text()
    subckt = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", library, re.S | re.M)
    if not subckt:
        raise ModelError("resistors_mod_mismatch.lib has no subckt rppd")
    text = subckt.group(1)

    # the mapping below assumes local variation on drawn geometry
    if not re.search(r"^\+\s*sw_mman\s*=\s*1\b", text, re.M):
        raise ModelError("rppd in resistors_mod_mismatch.lib does not set sw_mman=1")
    if re.search(r"sw_mmgeo\s*=\s*[1-9]", text):
        raise ModelError("rppd sets sw_mmgeo, so mismatch scales with effective geometry")

    for name in ("smm_rsh", "smm_w", "smm_l"):
        model[name] = find(rf"^\+\s*{name}\s*=\s*{NUMBER}", text, f"rppd {name}")
    return model


def constants(model):
    """Pair constants of equation 7.5 in The Art of Analog Layout (Hastings), section 7.2.1,
    and the end term, in ohm and um."""
    rsh = model["rsh"]
    return {
        "k_a": 2 * rsh * (model["smm_rsh"] / 100) ** 2,
        "k_p": 2 * rsh * model["smm_w"] ** 2,
        "k_e": 2 * rsh**2 * model["smm_l"] ** 2,
    }


def rf_mismatch(model, k, rf_ohms, units, width):
    """Unit length, sigma of one Rf and sigma of the ratio of two Rf, all relative."""
    effective = width + model["dw_um"]
    body = rf_ohms - units * 2 * model["end_ohm_um"] / width
    if body <= 0:
        raise ValueError(f"the rppd heads alone exceed {rf_ohms:.0f} ohm at w = {width} um")
    length = body / units * effective / model["rsh"]

    # equation 7.5 on the bodies, plus the two ends of every unit
    variance = resistor_mismatch(effective, body, k["k_a"], k["k_p"]) ** 2
    variance += units * k["k_e"] / (effective**3 * body**2)

    # the heads carry no mismatch in the model, so they dilute it
    ratio = math.sqrt(variance) * body / rf_ohms
    return length, ratio / math.sqrt(2), ratio


def narrowest_width(model, k, rf_ohms, units, low=1.0, high=20.0):
    if 3 * rf_mismatch(model, k, rf_ohms, units, low)[2] <= LIMIT_3SIGMA:
        return low
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 3 * rf_mismatch(model, k, rf_ohms, units, middle)[2] <= LIMIT_3SIGMA:
            high = middle
        else:
            low = middle
    return high


def main():
    feedback = params.load()["feedback"]
    model = rppd_mismatch_model()
    k = constants(model)
    units = feedback["rf_units"]
    rf_ohms = units * rppd_ohms(feedback["rf_unit_w_um"], feedback["rf_unit_l_um"], "typ_mismatch")

    print(f"rppd, res_typ_mismatch: rsh {model['rsh']:g} ohm/sq, smm_rsh {model['smm_rsh']:g} %um, "
          f"smm_w {model['smm_w']:g} um^1.5, smm_l {model['smm_l']:g} um^1.5")
    print(f"k_a = {k['k_a']:.4g} ohm um^2, k_p = {k['k_p']:.4g} ohm um^3, "
          f"end term k_e = {k['k_e']:.4g} ohm^2 um^3 per unit")
    print(f"Rf = {rf_ohms:.0f} ohm per half, {units} units in series\n")

    print(f"{'w (um)':>7} {'l (um)':>7} {'sigma Rf (%)':>13} {'sigma ratio (%)':>16} "
          f"{'3 sigma ratio (%)':>18}")
    for width in WIDTHS_UM:
        length, single, ratio = rf_mismatch(model, k, rf_ohms, units, width)
        print(f"{width:7.2f} {length:7.3f} {100 * single:13.3f} {100 * ratio:16.3f} {300 * ratio:18.3f}")

    width = narrowest_width(model, k, rf_ohms, units)
    print(f"\nnarrowest width for 3 sigma of the ratio <= {100 * LIMIT_3SIGMA:g} %: {width:.2f} um")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ResistorError, KitError, params.ParamError) as error:
        sys.exit(f"rf_width: {error}")
