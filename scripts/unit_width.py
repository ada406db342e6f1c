#!/usr/bin/env python3
"""The unit width of a matched rppd pair by equations 7.6A and 7.6B, and the kit's constants of
equations 7.4 and 7.5 (The Art of Analog Layout (Hastings), section 7.2.1).

The matching target is a pair that matches as well as wanted, given by its width and resistance,
as in the section's worked example: a pair of 6 um wide 10 kOhm resistors scaled to 100 kOhm is

    python3 scripts/unit_width.py --pair 100000 100000 --reference 6 10000

The script also prints what equation 7.5 gives with the constants fitted from the kit's rppd
mismatch model (scripts/rf_width.py): the 3 sigma of the reference and of the new pair, on the
bodies alone (the heads carry no mismatch in the model, and the ends' term is left out), and
the width at which the new pair's 3 sigma equals the reference's.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rf_width  # noqa: E402
from rhomatch import scaling  # noqa: E402
from rhomatch.capacitor import CapacitorError, cmim_model  # noqa: E402
from rhomatch.kit import KitError, model_text, nearest_on_grid, number  # noqa: E402
from rhomatch.resistor import LEAST_WIDTH, ResistorError  # noqa: E402

# the per-instance draw of cap_cmim and the scale that carries it, as the kit's mismatch model
# writes them; any other form is refused, because k_a below is read off these two
CMIM_DRAW = rf"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*{rf_width.NUMBER}\s*,\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\)'"
CMIM_SCALE = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"


def rppd_constants():
    """k_a (ohm um^2) and k_p (ohm um^3) of equation 7.5 for rppd, and its width offset (um)."""
    model = rf_width.rppd_mismatch_model()
    k = rf_width.constants(model)
    return {"k_a": k["k_a"], "k_p": k["k_p"], "dw_um": model["dw_um"]}


def cmim_constants():
    """k_a (fF) and k_p (fF^1.5) of equation 7.4 for cap_cmim, with C its area part in fF.

    The kit draws one factor per instance with a relative sigma s and divides its deviation by
    the square root of the area in um^2, so one unit of area A has the relative sigma
    s / sqrt(A) and a pair sqrt(2) s / sqrt(A). With C = c_area A, that is equation 7.4 with
    k_a = 2 s^2 c_area and no peripheral term.
    """
    library = model_text("capacitors_mod_mismatch.lib")
    subckt = re.search(r"^\.subckt cap_cmim\b(.*?)^\.ends cap_cmim", library, re.S | re.M)
    if subckt is None:
        raise rf_width.ModelError("capacitors_mod_mismatch.lib has no subckt cap_cmim")
    draw = re.search(CMIM_DRAW, subckt.group(1), re.M)
    if draw is None:
        raise rf_width.ModelError("cap_cmim in capacitors_mod_mismatch.lib draws cap_carea_mm "
                                  "in another form than agauss(1, s, 1)")
    if CMIM_SCALE not in subckt.group(1).replace(" ", ""):
        raise rf_width.ModelError("cap_cmim in capacitors_mod_mismatch.lib does not scale its "
                                  "draw by the square root of the area")
    sigma = float(draw.group(1))
    area_ff = cmim_model("typ_mismatch")["area"] * 1e15
    return {"k_a": 2 * sigma**2 * area_ff, "k_p": 0.0, "sigma": sigma, "area_ff_um2": area_ff}


def report(pair, reference):
    """The lines that the make target prints, for a pair of resistances and a reference
    (width, resistance)."""
    w1, r1 = reference
    areal = scaling.width_areal(w1, r1, pair)
    peripheral = scaling.width_peripheral(w1, r1, pair)
    width = scaling.scaled_width(w1, r1, pair)
    drawn = nearest_on_grid(width)[1]
    r2 = min(pair)
    lines = [
        f"pair {pair[0]:g} ohm and {pair[1]:g} ohm: equations 7.6A and 7.6B take the smaller, {r2:g} ohm",
        f"reference: {w1:g} um wide at {r1:g} ohm",
        f"7.6A, areal fluctuations dominate:     {areal:.3f} um",
        f"7.6B, peripheral fluctuations dominate: {peripheral:.3f} um",
        f"unit width, the larger of the two:      {width:.3f} um, {number(drawn)} um on the grid",
    ]
    if drawn < LEAST_WIDTH:
        lines.append(f"  below the least rppd width that the library draws, {number(LEAST_WIDTH)} um")

    k = rppd_constants()
    dw = k["dw_um"]
    before = 3 * scaling.resistor_mismatch(w1 + dw, r1, k["k_a"], k["k_p"])
    after = 3 * scaling.resistor_mismatch(drawn + dw, r2, k["k_a"], k["k_p"])
    needed = scaling.resistor_width(before / 3, r2, k["k_a"], k["k_p"]) - dw
    lines += [
        f"kit's rppd by equation 7.5 (k_a {k['k_a']:.4g} ohm um^2, k_p {k['k_p']:.4g} ohm um^3, "
        f"bodies only):",
        f"  3 sigma of the reference {100 * before:.4f} %, of the pair at {number(drawn)} um "
        f"{100 * after:.4f} %",
        f"  width at which the pair's 3 sigma equals the reference's: {needed:.3f} um",
    ]
    return lines


def constants_lines():
    r = rppd_constants()
    c = cmim_constants()
    return [
        f"rppd, res_typ_mismatch, equation 7.5: k_a {r['k_a']:.4g} ohm um^2, "
        f"k_p {r['k_p']:.4g} ohm um^3, on the width plus {r['dw_um']:g} um",
        f"cap_cmim, cap_typ_mismatch, equation 7.4: k_a {c['k_a']:.4g} fF, k_p 0, on the area part "
        f"of C ({c['area_ff_um2']:g} fF/um2; a draw of {100 * c['sigma']:g} % per instance over the square root of its area in um2)",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pair", nargs=2, type=float, metavar=("R_A", "R_B"),
                        help="the two resistances of the new pair, in ohm")
    parser.add_argument("--reference", nargs=2, type=float, metavar=("W", "R"),
                        help="width in um and resistance in ohm of a pair that matches as wanted")
    parser.add_argument("--constants", action="store_true",
                        help="print the kit's constants of equations 7.4 and 7.5 alone")
    args = parser.parse_args(argv)
    if args.constants:
        lines = constants_lines()
    elif args.pair is None or args.reference is None:
        parser.error("give --pair R_A R_B and --reference W R, or --constants")
    else:
        lines = report(tuple(args.pair), tuple(args.reference))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (scaling.ScalingError, rf_width.ModelError, ResistorError, CapacitorError,
            KitError) as error:
        sys.exit(f"unit_width: {error}")
