"""Closed guard rings of the kit's ptap1 or ntap1 around a region."""

from dataclasses import dataclass, field
from functools import lru_cache

from . import route
from .kit import check_finite, check_grid, grid, number, rule, snap, um
from .mos import DEVICES, GATE_TRACK_WIDTH, POLY_OVERHANG, WELL_OVERHANG

# bar width of each kind; an ntap1 narrower than 1 um fails NBL.a with its buried layer
BAR = {"ptap1": 0.6, "ntap1": 1.0}
# Metal1 laid over each bar so that the ring is closed in metal as well as in diffusion
METAL_INSET = {"ptap1": 0.17, "ntap1": 0.08}
# the ntap1 PCell draws NWell this far around its active area
WELL_MARGIN = 0.24


class GuardError(ValueError):
    pass


@dataclass
class Ring:
    """A ring's inner edge in um, its bar width, and the box around all it drew."""
    kind: str
    left: float
    bottom: float
    right: float
    top: float
    bar: float
    bbox: object = field(default=None, repr=False)
    cell: object = field(default=None, repr=False)
    draw: object = field(default=None, repr=False)

    @property
    def boundary(self):
        """Box that keeps the kit's spaces to any neighbour whose boundary it touches, in um."""
        return self.draw.boundary


def ring(kit, kind, left, bottom, right, top, well=True, cell=None):
    """A closed ring whose inner edge is the box (left, bottom, right, top) in um.

    The top and bottom bars run the full outer width and the side bars butt against them,
    so the active area is one closed loop. An ntap1 ring also gets one NWell over its whole
    outer box when well is set, for PMOS devices inside it. The ring is drawn into cell, the
    kit's top cell by default.
    """
    if kind not in BAR:
        raise GuardError(f"no guard ring of {kind!r}; rings are {', '.join(BAR)}")
    check_finite(GuardError, left=left, bottom=bottom, right=right, top=top)
    if right - left <= 0 or top - bottom <= 0:
        raise GuardError(f"guard ring around an empty region ({left}, {bottom}, {right}, {top}); "
                         f"right must be above left and top above bottom")
    check_grid(GuardError, left=left, bottom=bottom, right=right, top=top)
    bar = BAR[kind]
    left, bottom, right, top = snap(left), snap(bottom), snap(right), snap(top)
    outer_left, outer_right = left - bar, right + bar
    horizontal = kit.pcell(kind, w=um(outer_right - outer_left), l=um(bar))

    # The PCell centres its contacts along a bar, so the side bar's end contacts can come
    # closer than Cnt.b to the top and bottom bars' contacts. The region grows upwards by up
    # to one contact pitch until they clear.
    flat = _contact_margin(kit, horizontal)
    for _ in range(round(2 * (rule("Cnt_a") + rule("Cnt_b")) / grid()) + 1):
        vertical = kit.pcell(kind, w=um(bar), l=um(top - bottom))
        if _contact_margin(kit, vertical) + flat >= rule("Cnt_b") - 1e-9:
            break
        top = snap(top + grid())
    else:
        raise GuardError(f"no {kind} side bar near {top - bottom} um keeps its contacts clear of the corners")
    draw = route.Drawing(kit, cell)
    draw.place(horizontal, outer_left, bottom - bar)
    draw.place(horizontal, outer_left, top)
    draw.place(vertical, outer_left, bottom)
    draw.place(vertical, right, bottom)

    inset = METAL_INSET[kind]
    metal = [(outer_left + inset, bottom - bar + inset, outer_right - inset, bottom - inset),
             (outer_left + inset, top + inset, outer_right - inset, top + bar - inset),
             (outer_left + inset, bottom - bar + inset, left - inset, top + bar - inset),
             (right + inset, bottom - bar + inset, outer_right - inset, top + bar - inset)]
    for box in metal:
        draw.box("Metal1", *box)
    if kind == "ntap1" and well:
        margin = WELL_MARGIN
        draw.box("NWell", outer_left - margin, bottom - bar - margin, outer_right + margin,
                 top + bar + margin)
    return Ring(kind, left, bottom, right, top, bar, draw.bbox, draw.cell, draw)


def _contact_margin(kit, cell):
    """Least distance in y from a bar's contacts to its bottom or top edge."""
    body = kit.shapes_of(cell, "Activ").bbox()
    contacts = kit.shapes_of(cell, "Cont").bbox()
    if contacts.empty():
        raise GuardError(f"the kit's {cell.name} has no contacts")
    return min(contacts.bottom - body.bottom, body.top - contacts.top) * kit.layout.dbu


def least_clearance(kind, device):
    """Least clearance of around_row for a ring of kind around a row of device, in um.

    The clearance is taken from the units' active area to the ring's at the sides, and from the
    row's poly ends (nmos) or NWell (pmos) to the ring's active area below. The kit's PCells draw
    pSD.c1 of pSD around a ptap1, NW.e of NWell around an ntap1, and pSD.c of pSD and NW.c of
    NWell around a pmos unit, and each pair of layers must keep its rule apart at both places.
    Above the gate tracks the ring's Metal1 keeps M1.b from the gate stubs.
    """
    if kind not in BAR:
        raise GuardError(f"no guard ring of {kind!r}; rings are {', '.join(BAR)}")
    if device not in DEVICES:
        raise GuardError(f"no MOS device {device!r}; the rows take {', '.join(DEVICES)}")
    below = WELL_OVERHANG if device == "pmos" else POLY_OVERHANG
    ring_psd, ring_well = rule("pSD_c1"), rule("NW_e")
    unit_psd, unit_psd_end, unit_well = rule("pSD_c"), rule("pSD_i"), rule("NW_c")
    # each term: the side's need, then the need below less what the row's ends already keep
    if (kind, device) == ("ptap1", "nmos"):
        terms = [ring_psd + rule("pSD_d"), ring_psd + rule("pSD_j") - below]
    elif (kind, device) == ("ntap1", "pmos"):
        # P+ over the ring's nBuLay, which the PCell draws NW.e past its active area as it does
        # the NWell, is extracted by Magic as a parasitic pnpMPA that LVS refuses
        terms = [unit_psd + rule("pSD_d1"), unit_psd_end + rule("pSD_d1") - below, ring_well]
    elif (kind, device) == ("ntap1", "nmos"):
        terms = [ring_well + rule("NW_d"), ring_well + rule("NW_d") - below]
    else:
        terms = [unit_well + rule("NW_f"), ring_psd + unit_psd + rule("pSD_b"), rule("NW_f"),
                 ring_psd + unit_psd_end + rule("pSD_b") - below]
    terms += [rule("Act_b"), rule("M1_b") - METAL_INSET[kind]]
    return snap(max(terms))


def around_row(kit, kind, row, tracks, rail, clear):
    """A ring at clear um around a MOS row and its gate tracks, in the row's cell, tied to the
    rail's track at both side bars. A clearance under least_clearance(kind, row.device) is
    refused. An ntap1 ring gets one NWell over the ring and the row only around pmos.

    Where the rail's track stops short of a side bar (a reach under clear and the bar), the
    track is carried on to the bar's outer edge, so the ring is on the rail whatever reach
    the row was wired with.
    """
    check_finite(GuardError, clear=clear)
    least = least_clearance(kind, row.device)
    if clear < least - 1e-9:
        raise GuardError(f"clearance {number(clear)} um from the {row.device} row to its {kind} ring is under what "
                         f"the kit's rules allow; the least clearance is {number(least)} um")
    check_grid(GuardError, clear=clear)
    below = WELL_OVERHANG if row.device == "pmos" else POLY_OVERHANG
    # tracks that run under a short row stay inside the ring too
    bottom = min([row.bottom - below] + [y - tracks.width / 2 for y in tracks.channel.values()])
    # the row's edges are on the grid, a track's edge under it may be half a step off
    closed = ring(kit, kind, snap(row.left - clear), snap(bottom - clear), snap(row.right + clear),
                  snap(tracks.top + clear),
                  well=row.device == "pmos", cell=row.cell)
    y = tracks.y(rail)
    width = tracks.width if rail in tracks.channel else GATE_TRACK_WIDTH
    draw = closed.draw
    outer_left, outer_right = closed.left - closed.bar, closed.right + closed.bar
    if tracks.left > outer_left:
        draw.strap("Metal2", (outer_left + width / 2, y), (tracks.left, y), width)
    if tracks.right < outer_right:
        draw.strap("Metal2", (tracks.right, y), (outer_right - width / 2, y), width)
    for x in (closed.left - closed.bar / 2, closed.right + closed.bar / 2):
        draw.via("Metal1", "Metal2", x, y, columns=1, rows=1)
    closed.bbox += draw.bbox
    return closed


def strip(kit, kind, left, bottom, right, top, cell=None):
    """A straight tap of the kit's ptap1 or ntap1 over the box in um, with Metal1 along it, for
    the dummies and rails of a row to be tied to. Returns the Metal1 box, which also carries
    the strip's boundary and its drawing (draw)."""
    if kind not in BAR:
        raise GuardError(f"no tap of {kind!r}; taps are {', '.join(BAR)}")
    check_finite(GuardError, left=left, bottom=bottom, right=right, top=top)
    least = BAR[kind]
    if top - bottom < least - 1e-9 or right - left < least - 1e-9:
        raise GuardError(f"a {kind} tap of {number(right - left)} um by {number(top - bottom)} um is too small; "
                         f"it needs {number(least)} um each way")
    check_grid(GuardError, left=left, bottom=bottom, right=right, top=top)
    draw = route.Drawing(kit, cell)
    draw.place(kit.pcell(kind, w=um(right - left), l=um(top - bottom)), snap(left), snap(bottom))
    inset = METAL_INSET[kind]
    draw.box("Metal1", left + inset, bottom + inset, right - inset, top - inset)
    metal = _tap_box(kit.db.DBox)(snap(left + inset), snap(bottom + inset), snap(right - inset),
                                  snap(top - inset))
    metal.draw = draw
    return metal


@lru_cache(maxsize=None)
def _tap_box(box):
    # klayout.db is imported by a Kit only, so the class is made from the kit's DBox
    class TapBox(box):
        """The Metal1 box of a strip, with the strip's boundary."""

        @property
        def boundary(self):
            return self.draw.boundary

    return TapBox
