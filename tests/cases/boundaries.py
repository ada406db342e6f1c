# Parts of every kind, each in a sub-cell, placed in pairs with their boundaries touching: every
# ordered pair side by side and one above the other, in a grid of slots far enough apart not to
# interact. A few pairs are placed again with their boundaries overlapping by two grid steps.
# Prints each slot, each overlap with the rule that binds it, and each part's bbox and boundary.
# Run: klayout -zz -r tests/cases/boundaries.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard, mos  # noqa: E402
from rhomatch.capacitor import CapacitorRow  # noqa: E402
from rhomatch.kit import Kit, grid  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402
from rhomatch.resistor import ResistorRow  # noqa: E402

SLOT_MARGIN = 25.0       # past LU.b's 20 um, so no slot lends another its substrate tie
OVERLAP = 2              # grid steps
# pairs whose boundaries bind exactly on one layer, with the rule that binds them
BINDING = [("rppd", "rppd", "x", "Sal.b"), ("pmos_bare", "pmos_bare", "x", "NW.b1"),
           ("pmos_ring", "pmos_ring", "x", "NBL.c")]

kit = Kit("boundaries")


def show(name, box):
    return f"{name}={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f}"


def part(name, thing):
    # a strip's Metal1 box is a DBox, whose bbox() is itself, so the drawing's is read
    print(f"part {name} {show('bbox', thing.draw.bbox)} {show('boundary', thing.boundary)}")


def nmos_ring(cell, report):
    """An nmos pair in a p+ ring, with the row shown before and after it is wired."""
    row = MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, mos.least_gap("nmos"), cell=cell)
    report("nmos_row_placed", row)
    tracks = row.wire({"A": {"g": "ga", "d": "da", "s": "vss"}, "B": {"g": "gb", "d": "db", "s": "vss"}},
                      rail="vss")
    report("nmos_row_wired", row)
    ring = guard.around_row(kit, "ptap1", row, tracks, "vss", guard.least_clearance("ptap1", "nmos"))
    report("ptap1_ring", ring)


def pmos_ring(cell, report):
    """A 1:4 pmos mirror in an n+ ring."""
    row = MosRow(kit, "pmos", common_centroid_row({"A": 1, "B": 4}), 2.0, 0.5, 1, mos.least_gap("pmos"),
                 cell=cell)
    tracks = row.wire({"A": {"g": "mg", "d": "mg", "s": "vdd"}, "B": {"g": "mg", "d": "mout", "s": "vdd"}},
                      rail="vdd")
    ring = guard.around_row(kit, "ntap1", row, tracks, "vdd", guard.least_clearance("ntap1", "pmos"))
    report("pmos_row", row)
    report("ntap1_ring", ring)


def pmos_bare(cell, report):
    """A pmos pair in its own NWell without a ring, and an n+ tap under it whose NWell joins the row's."""
    row = MosRow(kit, "pmos", list("DABBAD"), 4.0, 0.5, 2, mos.least_gap("pmos"), cell=cell)
    row.wire({"A": {"g": "ga", "d": "da", "s": "vdd"}, "B": {"g": "gb", "d": "db", "s": "vdd"}}, rail="vdd")
    tap = guard.strip(kit, "ntap1", row.left + 1.0, row.bottom - 1.4, row.right - 1.0, row.bottom - 0.4, cell)
    report("pmos_bare_row", row)
    report("ntap1_strip", tap)


def rppd(cell, report):
    """A 1:3 rppd pair routed in series, with its dummies tied to a p+ tap under it."""
    res = ResistorRow(kit, common_centroid_row({"A": 2, "B": 6}), 2.0, 8.0, 1.0, cell=cell)
    series = res.route_series()
    lowest = min(lead.y_end for chain in series.chains.values() for lead in (chain.start, chain.end))
    rail = guard.strip(kit, "ptap1", res.left, lowest - 2.1, res.right, lowest - 1.5, cell)
    report("rppd_routed", res)
    res.tie_dummies(rail.center().y)
    report("rppd_tied", res)
    report("ptap1_strip", rail)


def caps(cell, report):
    """A routed 1:2 cap_cmim pair, with its dummies tied to a p+ tap under it."""
    row = CapacitorRow(kit, common_centroid_row({"A": 2, "B": 4}), 5.0, 1.68, cell=cell)
    row.route()
    report("cap_row_routed", row)
    rail = guard.strip(kit, "ptap1", row.bbox.left - 1.5, row.bottom - 3.0, row.bbox.right + 1.5,
                       row.bottom - 2.4, cell)
    row.tie_dummies(rail.center().y)
    report("cap_row_tied", row)


def strip(cell, report):
    """A lone p+ tap."""
    guard.strip(kit, "ptap1", 0.0, 0.0, 6.0, 0.6, cell)


def block(cell, report, copy):
    """Two of the cells above placed boundary to boundary, and a TopMetal1 pad of its own."""
    left, right = kit.layout.cell(f"nmos_ring{copy}"), kit.layout.cell(f"rppd{copy}")
    kit.place(left, -kit.boundary(left).right, 0.0, cell)
    kit.place(right, -kit.boundary(right).left, 0.0, cell)
    kit.box("TopMetal1", -2.0, -12.0, 2.0, -10.0, cell)


# every kind is drawn twice, and a pair takes its first cell from the first copies and its second
# from the second: in deep mode the deck gives two instances of one cell the same nets, and NW.b1
# and NBL.c hold between different ones only
kinds = [nmos_ring, pmos_ring, pmos_bare, rppd, caps, strip, block]
copies = ("", "_2")
for copy in copies:
    for kind in kinds:
        cell = kit.cell(kind.__name__ + copy)
        shown = part if not copy else (lambda name, thing: None)
        if kind is block:
            kind(cell, shown, copy)
        else:
            kind(cell, shown)

names = [kind.__name__ for kind in kinds]
cells = {name + copy: kit.layout.cell(name + copy) for name in names for copy in copies}
bounds = {name: kit.boundary(cell) for name, cell in cells.items()}
for name in names:
    print(f"cell {name} {show('bbox', cells[name].dbbox())} {show('boundary', bounds[name])}")

pairs = [(a, b, way) for a in names for b in names for way in ("x", "y")]
pairs += [(a, b, way) for a, b, way, _ in BINDING]
slot = 2 * max(max(box.width(), box.height()) for box in bounds.values()) + SLOT_MARGIN
columns = 12
for number, (a, b, way) in enumerate(pairs):
    x0, y0 = (number % columns) * slot, (number // columns) * slot
    first, second = bounds[a], bounds[b + copies[1]]
    overlap = OVERLAP * grid() if number >= len(pairs) - len(BINDING) else 0.0
    kit.place(cells[a], x0 - first.left, y0 - first.bottom)
    if way == "x":
        x, y = x0 + first.width() - overlap - second.left, y0 - second.bottom
    else:
        x, y = x0 - second.left, y0 + first.height() - overlap - second.bottom
    kit.place(cells[b + copies[1]], x, y)
    window = kit.db.DBox(x0, y0, x0 + slot - SLOT_MARGIN, y0 + slot - SLOT_MARGIN)
    if overlap:
        bound = BINDING[number - len(pairs) + len(BINDING)][3]
        print(f"overlap {a} {b} {way} {bound} {show('window', window)}")
    else:
        print(f"slot {a} {b} {way} {show('window', window)}")

kit.write(globals()["out"])
