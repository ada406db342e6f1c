"""Rows of equal square cap_cmim units."""

from dataclasses import dataclass, field

import math
import re

from . import route
from .kit import check_finite, check_grid, grid, model_text, number, rule, snap, um
from .patterns import DUMMY, UnitRow, check_row, groups_of

PLATES = ("top", "bottom")
PLATE_LAYERS = {"top": "Metal3", "bottom": "Metal4"}   # the tracks of each plate
TERMINAL_OFFSET = 0.9    # unit centre to its stacks, top plate left and bottom plate right
STACK_RISE = 1.12        # row top to the centre of the stacks
TRACK_RISE = 1.4         # stacks to the first track
TRACK_STEP = 1.2
STRAP = 0.5
COMMON = "*"             # the track of a plate that every group shares


class CapacitorError(ValueError):
    pass


def _product(text, what):
    """A model parameter written as a number or a product of numbers (0.9*1.5E-15)."""
    try:
        return math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise CapacitorError(f"cap_cmim's {what} {text!r} is not a number") from None


def cmim_model(corner="typ"):
    """Area capacitance (F/um2) and edge capacitance (F/um) of cap_cmim from the kit's model files.

    The corner's section of cornerCAP.lib sets cap_carea and names the file whose cmim_core
    model takes it as CJ, with its own CJSW.
    """
    section = re.search(rf"^\.LIB cap_{re.escape(corner)}\s*$(.*?)^\.ENDL", model_text("cornerCAP.lib"),
                        re.S | re.M | re.I)
    if section is None:
        raise CapacitorError(f"cornerCAP.lib has no section cap_{corner}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.M)
    include = re.search(r"^\.include\s+(\S+)\s*$", section.group(1), re.M)
    if area is None or include is None:
        raise CapacitorError(f"section cap_{corner} of cornerCAP.lib sets no cap_carea or includes no model")
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_text(include.group(1)), re.M | re.S)
    if card is None:
        raise CapacitorError(f"{include.group(1)} has no cmim_core model")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", card.group(1)))
    if fields.get("CJ") != "cap_carea" or "CJSW" not in fields:
        raise CapacitorError(f"cmim_core in {include.group(1)} does not take CJ from cap_carea with a CJSW")
    return {"area": _product(area.group(1), "cap_carea"), "edge": _product(fields["CJSW"], "CJSW")}


def unit_farads(side, corner="typ"):
    """Capacitance of one square unit of side um: its area and its edge, as ngspice takes them."""
    model = cmim_model(corner)
    return model["area"] * side * side + model["edge"] * 4 * side


def least_side():
    """Smallest square unit on the grid that meets both the width (Mim.a) and the area (Mim.f) rules."""
    step = grid()
    side = max(rule("Mim_a"), math.sqrt(rule("Mim_f")))
    return round(math.ceil(round(side / step, 6)) * step, 6)


def least_gap(side=None, plate=None):
    """Least gap between the MIM edges of neighbouring units that the kit's rules allow, before
    routing. A routed row needs more on most sizes (routed_gap), and CapacitorRow refuses less.

    Both Metal5 plates reach Mim.c past the MIM and need Mn.b between them. The PCell's
    TopMetal1 plate, plate um wide when that is given, grows past the MIM on large units
    (5.04 um on a 5 um unit) and needs TM1.b.
    """
    least = 2 * rule("Mim_c") + rule("Mn_b")
    if plate is not None:
        least = max(least, plate + rule("TM1_b") - side)
    return snap(least)


def largest_side():
    """Largest square unit on the grid within the kit's largest MIM area (Mim.g)."""
    return round(math.floor(round(math.sqrt(rule("Mim_g")) / grid(), 6)) * grid(), 6)


def check_side(side):
    check_finite(CapacitorError, side=side)
    if side > largest_side() + 1e-9:
        raise CapacitorError(f"cap_cmim of {side} um square is over the kit's largest MIM area "
                             f"{number(rule('Mim_g'))} um2 (Mim.g); the largest side is "
                             f"{number(largest_side())} um")
    if side < rule("Mim_a") - 1e-9:
        raise CapacitorError(f"cap_cmim side {number(side)} um is below the kit's least {number(rule('Mim_a'))} um (Mim.a); "
                             f"the least side is {number(least_side())} um")
    if side * side < rule("Mim_f") - 1e-9:
        raise CapacitorError(f"cap_cmim of {number(side)} um square is below the kit's least area "
                             f"{number(rule('Mim_f'))} um2 (Mim.f); the least side is {number(least_side())} um")
    check_grid(CapacitorError, bounds={"side": (least_side(), largest_side())}, side=side)


def plate_edges(kit, side):
    """(left, right) in um, from a unit's centre, of the TopMetal1 plate that the kit's PCell draws."""
    cell = kit.pcell("cmim", w=um(side), l=um(side))
    box = kit.shapes_of(cell, "TopMetal1").bbox()
    mim = kit.shapes_of(cell, "MIM").bbox()
    dbu = kit.layout.dbu
    return (box.left - mim.center().x) * dbu, (box.right - mim.center().x) * dbu


def tab_span(edges):
    """(left, right) in um, from a unit's centre, of its TopMetal1 once routed: the PCell's plate
    with edges as plate_edges gives them, and the tab out to the top plate's stack."""
    return min(-TERMINAL_OFFSET - rule("TM1_a") / 2, edges[0]), edges[1]


def routed_gap(side, edges):
    """Least gap at which route()'s TopMetal1 tabs keep TM1.b between neighbouring units."""
    left, right = tab_span(edges)
    return snap(max(least_gap(side), right - left + rule("TM1_b") - side))


def check_units(side, gap, left=0.0, bottom=0.0, edges=None):
    """Refuse a cap_cmim unit or a gap that the kit's rules don't allow.

    With the PCell's plate edges given (plate_edges), the gap must also leave room for the tabs
    that route() draws, so that a row is never placed at a gap that its own routing refuses.
    """
    check_finite(CapacitorError, side=side, gap=gap, left=left, bottom=bottom)
    check_side(side)
    least = least_gap(side) if edges is None else routed_gap(side, edges)
    if gap < least - 1e-9:
        raise CapacitorError(f"gap {number(gap)} um leaves the plates or their tabs closer than the kit allows "
                             f"(Mn.b on Metal5, TM1.b on TopMetal1); the least gap is {number(least)} um, a pitch "
                             f"of {number(snap(side + least))} um for {number(side)} um units")
    check_grid(CapacitorError, gap=gap, left=left, bottom=bottom)


@dataclass
class CapUnit:
    index: int
    group: str
    left: float
    bottom: float
    side: float
    instance: object = field(repr=False, default=None)
    terminals: dict = field(default_factory=dict)   # plate -> x of its stack, once routed

    @property
    def x(self):
        return self.left + self.side / 2

    @property
    def y(self):
        return self.bottom + self.side / 2


@dataclass
class Track:
    layer: str
    y: float
    left: float
    right: float


@dataclass
class Routing:
    """What route drew: the stacks' y, each (group, plate)'s track, and the plate that every
    group shares, if any."""
    stack_y: float
    tracks: dict = field(default_factory=dict)
    direct: bool = False
    common: str = None

    @property
    def top(self):
        return max(track.y for track in self.tracks.values())


class CapacitorRow(UnitRow):
    """Square cap_cmim units side by side in the order of a checked sequence, gap um apart
    (MIM edge to MIM edge), drawn into cell (the kit's top cell by default).

    The bottom plate is Metal5 and the top plate TopMetal1, as the PCell draws them.

    The routing adds wiring between each group's plates, and it does not follow the unit
    count. With klayout-pex's RC extraction, each group read with its top plate driven and
    every other net at 0 V, rows at the least routed gap give these ratio errors
    (probes/cap_row_ratio.py at eb40035):

        row                        2 um     5 um     10 um
        1:2, a track per group     +1.41 %  +0.31 %  +0.10 %
        2:3, a track per group     +0.59 %  +0.08 %  +0.01 %
        2:3, common="bottom"       +1.40 %  +0.24 %  +0.09 %

    The group whose tracks lie further out reads high, mostly because each of its units'
    TopMetal1 tabs runs one track step further alongside the unit's Metal5 tab. The design
    description gives the breakdown (The library's rows, Capacitor rows).
    """

    def __init__(self, kit, sequence, side, gap, left=0.0, bottom=0.0, cell=None):
        check_row(sequence)
        check_finite(CapacitorError, side=side, gap=gap, left=left, bottom=bottom)
        check_side(side)
        self.edges = None if kit is None else plate_edges(kit, side)
        check_units(side, gap, left, bottom, self.edges)
        self.kit = kit
        self.sequence = list(sequence)
        self.side = snap(side)
        self.pitch = snap(side + gap)
        self.bottom = snap(bottom)
        self.draw = route.Drawing(kit, cell)
        self.routing = None
        unit_cell = kit.pcell("cmim", w=um(side), l=um(side))
        self.units = []
        for index, group in enumerate(sequence):
            x = snap(left + index * self.pitch)
            instance = self.draw.place(unit_cell, x, bottom)
            self.units.append(CapUnit(index, group, x, bottom, self.side, instance))

    @property
    def plate_margin(self):
        return rule("Mim_c")

    @property
    def right(self):
        return self.units[-1].left + self.side

    @property
    def top(self):
        return self.bottom + self.side

    def route(self, step=TRACK_STEP, width=STRAP, common=None):
        """Tabs, via stacks and one track per group and plate above the row.

        Each unit's top plate has a TopMetal1 tab to a Metal3 stack on its left and its bottom
        plate a Metal5 tab to a Metal4 stack on its right, STACK_RISE um over the row. A group's
        top plates are joined on Metal3 and its bottom plates on Metal4, on tracks from
        TRACK_RISE um over the stacks, a group whose span holds another's one track further
        out. With common set to "top" or "bottom", that plate of every group is joined on one
        track instead, for a ratio with one common plate, and each group's entry for it in
        Routing.tracks is that track. Where a unit's strap up to its track would cross another
        group's track (a group with units inside another's span, as in D B A B B A B D), every
        unit's tab runs straight up to a track of its own level instead, and the stack sits on
        the track. Dummies keep their stacks for tie_dummies. Returns a Routing.
        """
        check_finite(CapacitorError, step=step, width=width)
        if common is not None and common not in PLATES:
            raise CapacitorError(f"no plate {common!r} to join; the plates are {', '.join(PLATES)}")
        if width < rule("Mn_a") - 1e-9:
            raise CapacitorError(f"track width {number(width)} um is under the kit's {number(rule('Mn_a'))} um (Mn.a); "
                                 f"the least track width is {number(rule('Mn_a'))} um")
        check_grid(CapacitorError, width=width)
        least_step = snap(width + rule("Mn_b"))
        if step < least_step - 1e-9:
            raise CapacitorError(f"track step {number(step)} um leaves tracks closer than Mn.b; the least step "
                                 f"for {number(width)} um tracks is {number(least_step)} um")
        check_grid(CapacitorError, step=step)
        dbu = self.kit.layout.dbu
        plate_bottom = self.kit.shapes_of(self.units[0].instance.cell, "TopMetal1").bbox().bottom * dbu
        tab_left, tab_right = tab_span(self.edges)
        for unit in self.units:
            unit.terminals = {"top": snap(unit.x - TERMINAL_OFFSET),
                              "bottom": snap(unit.x + TERMINAL_OFFSET)}
        stack_y = snap(self.top + STACK_RISE)
        first = snap(stack_y + TRACK_RISE)
        groups = groups_of(self.sequence)
        # the units on each track of each plate
        members = {kind: ({COMMON: [u for u in self.units if u.group != DUMMY]} if kind == common
                          else {group: self.of(group) for group in groups}) for kind in PLATES}

        def key(group, kind):
            return COMMON if kind == common else group

        levels = self._nested_levels(members)
        routing = Routing(stack_y, direct=levels is None, common=common)
        if levels is None:
            order = [(name, kind) for kind in PLATES for name in members[kind]]
            levels = {place: level for level, place in enumerate(order)}

        margin = self.plate_margin
        for unit in self.units:
            tops = {kind: stack_y for kind in PLATES}
            if routing.direct and unit.group != DUMMY:
                tops = {kind: snap(first + step * levels[(key(unit.group, kind), kind)]) for kind in PLATES}
            x_top, x_bottom = unit.terminals["top"], unit.terminals["bottom"]
            self.draw.box("TopMetal1", unit.x + tab_left, unit.bottom + plate_bottom,
                          unit.x + tab_right, tops["top"])
            self.draw.box("Metal5", x_bottom - 0.35, unit.bottom + self.side + margin - 0.1,
                          x_bottom + 0.35, tops["bottom"])
            self.draw.via(PLATE_LAYERS["top"], "TopMetal1", x_top, tops["top"])
            self.draw.via(PLATE_LAYERS["bottom"], "Metal5", x_bottom, tops["bottom"])

        for kind in PLATES:
            layer = PLATE_LAYERS[kind]
            for name, units in members[kind].items():
                y = snap(first + step * levels[(name, kind)])
                xs = [unit.terminals[kind] for unit in units]
                if not routing.direct:
                    for x in xs:
                        self.draw.strap(layer, (x, stack_y), (x, y), width)
                self.draw.strap(layer, (min(xs), y), (max(xs), y), width)
                track = Track(layer, y, min(xs), max(xs))
                for group in groups:
                    if key(group, kind) == name:
                        routing.tracks[(group, kind)] = track
        self.routing = routing
        return routing

    def _nested_levels(self, members):
        """Track level of each (track, plate) with straps from the stacks, or None where a strap
        would cross another track of its plate. members holds the units of each track of each plate."""
        levels = {}
        for kind, tracks in members.items():
            names = list(tracks)
            spans = {name: (min(u.terminals[kind] for u in tracks[name]),
                            max(u.terminals[kind] for u in tracks[name])) for name in names}
            try:
                depths = dict(zip(names, route.nesting_depths([spans[n] for n in names])))
            except route.RouteError:
                return None
            for name in names:
                for other in names:
                    if depths[other] < depths[name] and any(
                            spans[other][0] <= u.terminals[kind] <= spans[other][1] for u in tracks[name]):
                        return None
                levels[(name, kind)] = depths[name]
        return levels

    def tie_dummies(self, y, reach=1.0):
        """Join both plates of every dummy on Metal4 at its stacks and carry them on Metal1 to y,
        where the caller's rail has its Metal1, reach um outside the dummy's bottom plate."""
        check_finite(CapacitorError, y=y, reach=reach)
        check_grid(CapacitorError, y=y, reach=reach)
        if self.routing is None:
            raise CapacitorError("the row's stacks are drawn by route(); call it before tie_dummies")
        centre = (self.left + self.right) / 2
        stack_y = self.routing.stack_y
        for unit in self.dummies:
            outward = -1 if unit.x < centre else 1
            x_out = unit.x + outward * (self.side / 2 + self.plate_margin + reach)
            xs = (unit.terminals["top"], unit.terminals["bottom"], x_out)
            self.draw.strap("Metal4", (min(xs), stack_y), (max(xs), stack_y), STRAP)
            self.draw.via("Metal1", "Metal4", x_out, stack_y)
            self.draw.strap("Metal1", (x_out, stack_y), (x_out, y), STRAP)
