# A block of four matched parts drawn with rhomatch alone, each in a sub-cell of its own: a 1:3
# rppd pair, a common-centroid nmos pair in a p+ ring, a 1:4 pmos mirror in an n+ ring and a 1:2
# cap_cmim pair. The MOS rows and rings sit at the least gap and clearance the library names.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=CHECKOUT \
#      klayout -zz -r examples/matched_block.py -rd out=FILE
from rhomatch import guard, mos, route
from rhomatch.capacitor import CapacitorRow
from rhomatch.kit import Kit
from rhomatch.mos import MosRow
from rhomatch.patterns import common_centroid_row
from rhomatch.resistor import ResistorRow

SPACE = 5.0          # between the parts
TAP = 0.6
PIN = 0.5

kit = Kit("matched_block")


def pin(cell, layer, net, x, y):
    route.pin(kit, layer, net, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2, cell)


# 1:3 resistor pair: A is 2 units, B is 6, in series chains
resistors = kit.cell("ratio_res")
res = ResistorRow(kit, common_centroid_row({"A": 2, "B": 6}), 2.0, 8.0, 1.0, cell=resistors)
series = res.route_series()
for group, chain in series.chains.items():
    for lead, end in ((chain.start, "p"), (chain.end, "n")):
        pin(resistors, lead.layer, f"r{group.lower()}_{end}", lead.x, lead.y_end)
lowest = min(lead.y_end for chain in series.chains.values() for lead in (chain.start, chain.end))
tap_top = lowest - 1.5
box = res.bbox
rail = guard.strip(kit, "ptap1", box.left, tap_top - TAP, box.right, tap_top, resistors)
res.tie_dummies(rail.center().y)
pin(resistors, "Metal1", "vss", rail.center().x, rail.center().y)

# nmos pair in a p+ ring, wired with the default reach
pair = kit.cell("pair")
row = MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, mos.least_gap("nmos"), cell=pair)
tracks = row.wire({"A": {"g": "ga", "d": "da", "s": "vss"},
                   "B": {"g": "gb", "d": "db", "s": "vss"}}, rail="vss")
ring = guard.around_row(kit, "ptap1", row, tracks, "vss", guard.least_clearance("ptap1", "nmos"))
tracks.pins(left=("ga", "da"), right=("gb", "db"))
pin(pair, "Metal1", "vss", (ring.left + ring.right) / 2, ring.bottom - ring.bar / 2)

# 1:4 pmos mirror in an n+ ring on vdd: the diode A in the middle of B's four units
mirror = kit.cell("mirror")
row = MosRow(kit, "pmos", common_centroid_row({"A": 1, "B": 4}), 2.0, 0.5, 1, mos.least_gap("pmos"),
             cell=mirror)
tracks = row.wire({"A": {"g": "mg", "d": "mg", "s": "vdd"},
                   "B": {"g": "mg", "d": "mout", "s": "vdd"}}, rail="vdd")
ring = guard.around_row(kit, "ntap1", row, tracks, "vdd", guard.least_clearance("ntap1", "pmos"))
tracks.pins(left=("mg",), right=("mout",))
pin(mirror, "Metal1", "vdd", (ring.left + ring.right) / 2, ring.bottom - ring.bar / 2)

# 1:2 capacitor pair of 5 um units, A is 2 units and B is 4, in parallel
capacitors = kit.cell("ratio_cap")
caps = CapacitorRow(kit, common_centroid_row({"A": 2, "B": 4}), 5.0, 1.68, cell=capacitors)
routing = caps.route()
for (group, plate), track in routing.tracks.items():
    pin(capacitors, track.layer, f"c{group.lower()}_{plate}", track.left, track.y)
rail = guard.strip(kit, "ptap1", caps.bbox.left - 1.5, caps.bottom - 3.0, caps.bbox.right + 1.5,
                   caps.bottom - 3.0 + TAP, capacitors)
caps.tie_dummies(rail.center().y)
pin(capacitors, "Metal1", "vss", rail.center().x, rail.center().y)

# the parts side by side, bottoms level, with their pins drawn again in the top cell as its ports
x = 0.0
for cell in (resistors, pair, mirror, capacitors):
    box = cell.dbbox()
    route.lift_pins(kit, kit.place(cell, x - box.left, -box.bottom))
    x += box.width() + SPACE

# the block's outline on prBoundary, from which its LEF takes its size
kit.draw_boundary()

kit.write(globals().get("out", "matched_block.gds"))
