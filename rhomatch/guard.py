"""Closed guard rings of the kit's ptap1 or ntap1 around a region."""

from dataclasses import dataclass

from . import route
from .kit import check_finite, grid, rule, snap, um
from .mos import POLY_OVERHANG, WELL_OVERHANG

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
    kind: str
    left: float
    bottom: float
    right: float
    top: float
    bar: float


def ring(kit, kind, left, bottom, right, top, well=True):
    """A closed ring whose inner edge is the box (left, bottom, right, top) in um.

    The top and bottom bars run the full outer width and the side bars butt against them,
    so the active area is one closed loop. An ntap1 ring also gets one NWell over its whole
    outer box when well is set, for PMOS devices inside it.
    """
    if kind not in BAR:
        raise GuardError(f"no guard ring of {kind!r}; rings are {', '.join(BAR)}")
    check_finite(GuardError, left=left, bottom=bottom, right=right, top=top)
    if right - left <= 0 or top - bottom <= 0:
        raise GuardError(f"guard ring around an empty region ({left}, {bottom}, {right}, {top})")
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
    kit.place(horizontal, outer_left, bottom - bar)
    kit.place(horizontal, outer_left, top)
    kit.place(vertical, outer_left, bottom)
    kit.place(vertical, right, bottom)

    inset = METAL_INSET[kind]
    metal = [(outer_left + inset, bottom - bar + inset, outer_right - inset, bottom - inset),
             (outer_left + inset, top + inset, outer_right - inset, top + bar - inset),
             (outer_left + inset, bottom - bar + inset, left - inset, top + bar - inset),
             (right + inset, bottom - bar + inset, outer_right - inset, top + bar - inset)]
    for box in metal:
        kit.box("Metal1", *box)
    if kind == "ntap1" and well:
        margin = WELL_MARGIN
        kit.box("NWell", outer_left - margin, bottom - bar - margin, outer_right + margin,
                top + bar + margin)
    return Ring(kind, left, bottom, right, top, bar)


def _contact_margin(kit, cell):
    """Least distance in y from a bar's contacts to its bottom or top edge."""
    body = kit.shapes_of(cell, "Activ").bbox()
    contacts = kit.shapes_of(cell, "Cont").bbox()
    if contacts.empty():
        raise GuardError(f"the kit's {cell.name} has no contacts")
    return min(contacts.bottom - body.bottom, body.top - contacts.top) * kit.layout.dbu


def around_row(kit, kind, row, tracks, rail, clear):
    """A ring at clear um around a MOS row and its gate tracks, tied to the rail's track where
    that crosses the side bars."""
    below = WELL_OVERHANG if row.device == "pmos" else POLY_OVERHANG
    # tracks that run under a short row stay inside the ring too
    bottom = min([row.bottom - below] + [y - tracks.width / 2 for y in tracks.channel.values()])
    closed = ring(kit, kind, row.left - clear, bottom - clear, row.right + clear, tracks.top + clear)
    for x in (closed.left - closed.bar / 2, closed.right + closed.bar / 2):
        route.via(kit, "Metal1", "Metal2", x, tracks.y(rail), columns=1, rows=1)
    return closed

