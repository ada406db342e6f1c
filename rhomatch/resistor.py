"""Segmented rppd arrays: every resistor a whole number of equal units."""

import re
from dataclasses import dataclass, field

from .kit import check_finite, kit_root, length_param, rule, snap, um
from .patterns import UnitRow, check_row

# head pads of the rppd PCell, measured from the body's ends
PAD_INSET = 0.13
PAD_HEIGHT = 0.30
# matched units are wider than the kit's least rppd width, for their width offset's sake
LEAST_WIDTH = 1.0


class ResistorError(ValueError):
    pass


def _model_text(name):
    return (kit_root() / "libs.tech" / "ngspice" / "models" / name).read_text()


def rppd_model(corner="typ"):
    """Sheet resistance, width offset and end resistance of rppd from the kit's model files."""
    corners = _model_text("cornerRES.lib")
    section = re.search(rf"\.LIB res_{corner}\b(.*?)\.ENDL", corners, re.S)
    if not section:
        raise ResistorError(f"cornerRES.lib has no section res_{corner}")
    rsh = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", section.group(1))
    model = _model_text("resistors_mod.lib")
    body = re.search(r"\.subckt rppd\b(.*?)\.ends rppd", model, re.S)
    if not rsh or not body:
        raise ResistorError("rppd's sheet resistance or model not found in the kit")
    text = body.group(1)
    weff = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", text)
    xw = re.search(r"^\+xw\s*=\s*([0-9.eE+-]+)", text, re.M)
    rzspec = re.search(r"rzspec\s*=\s*([0-9.eE+-]+)", text)
    rqrc = re.search(r"rqrc\s*=\s*([0-9.eE+-]+)", text)
    if not (weff and xw and rzspec and rqrc):
        raise ResistorError("rppd's width offset or end resistance not found in the kit")
    return {
        "rsh": float(rsh.group(1)),
        "dw_um": float(weff.group(1)) * 1e6 + float(xw.group(1)),
        "end_ohm_um": float(rzspec.group(1)) * 1e6,
        "contact_ohm_um": float(rqrc.group(1)) * 1e6,
    }


def rppd_ohms(w_um, l_um, corner="typ", postsim=False):
    """Hand value of one straight rppd: sheet resistance times squares plus both ends.

    With postsim the model leaves out the contact part of each end, which an
    extraction with wire resistance draws as wiring.
    """
    model = rppd_model(corner)
    end = model["end_ohm_um"] - (model["contact_ohm_um"] if postsim else 0.0)
    return model["rsh"] * l_um / (w_um + model["dw_um"]) + 2 * end / w_um


@dataclass
class Unit:
    index: int
    group: str
    left: float
    bottom: float
    width: float
    length: float
    instance: object = field(repr=False, default=None)

    @property
    def x(self):
        return self.left + self.width / 2

    def pad_y(self, side):
        if side == "bottom":
            return self.bottom - PAD_INSET - PAD_HEIGHT / 2
        if side == "top":
            return self.bottom + self.length + PAD_INSET + PAD_HEIGHT / 2
        raise ResistorError(f"a resistor unit has no side {side!r}")


def least_gap():
    """Least poly-to-poly gap between two rppd units side by side, from the kit's rules.

    Along its body the PCell draws pSD at Rppd_b past the poly and SalBlock and EXTBlock at
    Sal_c, so the gap must leave each layer its own spacing (pSD.b, Sal.b, EXTB.b) between
    neighbours. Closer units, whose layers overlap up to a gap of 0.36 um, are not offered.
    """
    return snap(max(2 * rule("Rppd_b") + rule("pSD_b"),
                    2 * rule("Sal_c") + rule("Sal_b"),
                    2 * rule("Sal_c") + rule("EXTB_b")))


def check_units(width, length, gap, left=0.0, bottom=0.0):
    """Refuse rppd units or a gap that the kit's PCell or rules don't allow, as drawn on the grid."""
    check_finite(ResistorError, width=width, length=length, gap=gap, left=left, bottom=bottom)
    width_least = max(LEAST_WIDTH, length_param("rppd_minW"))
    if snap(width) < width_least - 1e-9:
        raise ResistorError(f"matched rppd units need a width of at least {width_least:g} um, got {width} "
                            f"(the kit's rppd_minW is {length_param('rppd_minW'):g} um)")
    if snap(length) < length_param("rppd_minL") - 1e-9:
        raise ResistorError(f"rppd length {length} um is under the kit's least {length_param('rppd_minL'):g} um "
                            f"(rppd_minL)")
    for name, value in (("width", width), ("length", length)):
        most = length_param(f"rppd_max{name[0].upper()}")
        if snap(value) > most + 1e-9:
            raise ResistorError(f"rppd {name} {value} um is over the kit's largest {most:g} um "
                                f"(rppd_max{name[0].upper()})")
    if snap(gap) < least_gap() - 1e-9:
        raise ResistorError(f"gap {gap} um between rppd units is under the kit's least {least_gap():g} um "
                            f"(Sal.b, pSD.b and EXTB.b between neighbouring units)")


class ResistorRow(UnitRow):
    """Equal vertical rppd units side by side, in the order of a checked sequence."""

    def __init__(self, kit, sequence, width, length, gap, left=0.0, bottom=0.0):
        check_row(sequence)
        check_units(width, length, gap, left, bottom)
        self.kit = kit
        self.sequence = list(sequence)
        self.width = snap(width)
        self.length = snap(length)
        self.pitch = snap(width + gap)
        cell = kit.pcell("rppd", w=um(width), l=um(length), b=0, ps="0.18u")
        self.units = []
        for index, group in enumerate(sequence):
            x = snap(left + index * self.pitch)
            instance = kit.place(cell, x, bottom)
            self.units.append(Unit(index, group, x, bottom, self.width, self.length, instance))

    @property
    def right(self):
        return self.units[-1].left + self.width
