"""Segmented rppd arrays: every resistor a whole number of equal units."""

import re
from dataclasses import dataclass, field

from . import route
from .kit import check_finite, check_grid, length_param, model_text, number, rule, snap, um
from .patterns import DUMMY, UnitRow, check_row, groups_of, series_chain

# head pads of the rppd PCell, measured from the body's ends
PAD_INSET = 0.13
PAD_HEIGHT = 0.30
# matched units are wider than the kit's least rppd width, for their width offset's sake
LEAST_WIDTH = 1.0
SIDES = ("top", "bottom")
TRACK_STEP = 1.2     # between a head and its first track, and between tracks
STRAP = 0.5
LINK_LAYERS = ("Metal2", "Metal3", "Metal4")


class ResistorError(ValueError):
    pass


def rppd_model(corner="typ"):
    """Sheet resistance, width offset and end resistance of rppd from the kit's model files."""
    corners = model_text("cornerRES.lib")
    section = re.search(rf"\.LIB res_{corner}\b(.*?)\.ENDL", corners, re.S)
    if not section:
        raise ResistorError(f"cornerRES.lib has no section res_{corner}")
    rsh = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", section.group(1))
    model = model_text("resistors_mod.lib")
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
    if width < width_least - 1e-9:
        raise ResistorError(f"matched rppd units need a width of at least {number(width_least)} um, got {width} "
                            f"(the kit's rppd_minW is {number(length_param('rppd_minW'))} um)")
    if length < length_param("rppd_minL") - 1e-9:
        raise ResistorError(f"rppd length {length} um is under the kit's least {number(length_param('rppd_minL'))} um "
                            f"(rppd_minL)")
    for name, value in (("width", width), ("length", length)):
        most = length_param(f"rppd_max{name[0].upper()}")
        if value > most + 1e-9:
            raise ResistorError(f"rppd {name} {value} um is over the kit's largest {number(most)} um "
                                f"(rppd_max{name[0].upper()})")
    if gap < least_gap() - 1e-9:
        raise ResistorError(f"gap {gap} um between rppd units is under the kit's least {number(least_gap())} um "
                            f"(Sal.b, pSD.b and EXTB.b between neighbouring units)")
    check_grid(ResistorError, width=width, length=length, gap=gap, left=left, bottom=bottom)


class ResistorRow(UnitRow):
    """Equal vertical rppd units side by side, in the order of a checked sequence, drawn into
    cell (the kit's top cell by default)."""

    def __init__(self, kit, sequence, width, length, gap, left=0.0, bottom=0.0, cell=None):
        check_row(sequence)
        check_units(width, length, gap, left, bottom)
        self.kit = kit
        self.sequence = list(sequence)
        self.width = snap(width)
        self.length = snap(length)
        self.pitch = snap(width + gap)
        self.bottom = snap(bottom)
        self.draw = route.Drawing(kit, cell)
        unit_cell = kit.pcell("rppd", w=um(width), l=um(length), b=0, ps="0.18u")
        self.units = []
        for index, group in enumerate(sequence):
            x = snap(left + index * self.pitch)
            instance = self.draw.place(unit_cell, x, bottom)
            self.units.append(Unit(index, group, x, bottom, self.width, self.length, instance))

    @property
    def right(self):
        return self.units[-1].left + self.width

    def pad_y(self, side):
        return self.units[0].pad_y(side)

    def route_series(self, step=TRACK_STEP, width=STRAP):
        """Join each group's units in series and bring both ends of every chain out.

        Every group unit gets a Metal1 to Metal2 via on both heads. Consecutive units of a
        group are linked alternately at the top and the bottom (patterns.series_chain), each
        link on a track step um past the heads. Links of one side that hold one another are
        nested one track further out; a link that would cross another on Metal2 goes on
        Metal3, then Metal4. A chain end leaves its head outwards on the lowest of those
        layers that no link of its side spans, to one track past the outermost, where it can
        turn either way. Returns a Series.
        """
        check_finite(ResistorError, step=step, width=width)
        if width < rule("Mn_a") - 1e-9:
            raise ResistorError(f"link width {width} um is under the kit's {number(rule('Mn_a'))} um (Mn.a); "
                                f"the least link width is {number(rule('Mn_a'))} um")
        check_grid(ResistorError, width=width)
        least_step = snap(width + rule("Mn_b"))
        if step < least_step - 1e-9:
            raise ResistorError(f"track step {step} um leaves links closer than Mn.b; the least step "
                                f"for {number(width)} um links is {number(least_step)} um")
        check_grid(ResistorError, step=step)
        groups = groups_of(self.sequence)
        chains = {group: series_chain(self.sequence, group) for group in groups}
        for unit in self.units:
            if unit.group != DUMMY:
                for side in SIDES:
                    self.draw.via("Metal1", "Metal2", unit.x, unit.pad_y(side), columns=4, rows=1)

        series = Series(step=step, width=width)
        spans = {side: [] for side in SIDES}
        for side in SIDES:
            links = [(a, b) for group in groups for a, b, s in chains[group][1] if s == side]
            outward = 1 if side == "top" else -1
            pad = self.pad_y(side)
            places = route.layered_depths([(self.units[a].x, self.units[b].x) for a, b in links],
                                          LINK_LAYERS)
            for (a, b), (layer, depth) in zip(links, places):
                xa, xb = self.units[a].x, self.units[b].x
                y = pad + outward * step * (depth + 1)
                if layer != "Metal2":
                    for x in (xa, xb):
                        self.draw.via("Metal2", layer, x, pad, columns=2, rows=1)
                self.draw.path(layer, [(xa, pad), (xa, y), (xb, y), (xb, pad)], width)
                spans[side].append((layer, xa, xb))
            series.levels[side] = max((depth + 1 for _, depth in places), default=0)
        series.links = spans

        for group in groups:
            (first, first_side), _, (last, last_side) = chains[group]
            ends = [self._lead(group, place, side, series) for place, side in
                    ((first, first_side), (last, last_side))]
            series.chains[group] = Chain(group, [i for i, u in enumerate(self.units) if u.group == group],
                                         *ends)
        return series

    def _lead(self, group, place, side, series):
        unit = self.units[place]
        outward = 1 if side == "top" else -1
        pad = unit.pad_y(side)
        end = snap(pad + outward * series.step * (series.levels[side] + 1))
        for layer in LINK_LAYERS:
            spanned = [(a, b) for on, a, b in series.links[side] if on == layer]
            if route.clear_of(unit.x, spanned):
                break
        else:
            raise ResistorError(f"the end of group {group} at unit {place} lies under a {side} link on "
                                f"each of {', '.join(LINK_LAYERS)}")
        if layer != "Metal2":
            self.draw.via("Metal2", layer, unit.x, pad, columns=2, rows=1)
        self.draw.strap(layer, (unit.x, pad), (unit.x, end), series.width)
        return Lead(place, side, layer, unit.x, pad, end)

    def tie_dummies(self, y):
        """Short both heads of every dummy in Metal1 and carry it on to y, where the caller's
        rail (a substrate tap on vss, say) has its Metal1."""
        check_finite(ResistorError, y=y)
        check_grid(ResistorError, y=y)
        for unit in self.dummies:
            low = min(y, unit.bottom - PAD_INSET - PAD_HEIGHT)
            high = max(y, unit.bottom + unit.length + PAD_INSET + PAD_HEIGHT)
            self.draw.box("Metal1", unit.left + 0.02, low, unit.left + unit.width - 0.02, high)


@dataclass
class Lead:
    """A chain end: its unit and head, and the strap out of it on layer from y_pad to y_end."""
    unit: int
    side: str
    layer: str
    x: float
    y_pad: float
    y_end: float


@dataclass
class Chain:
    group: str
    units: list
    start: Lead
    end: Lead


@dataclass
class Series:
    """What route_series drew: the chains, the track levels used on each side, and the links
    as (layer, x_left, x_right) on each side."""
    step: float
    width: float
    chains: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    links: dict = field(default_factory=dict)
