# tia_load_mirror: mirror diode and the PMOS loads of both halves. Run: klayout -zz -r cells/tia_load_mirror.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhomatch import guard, params, route  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402

CELL = "tia_load_mirror"
GAP = 0.7
CLEAR = 0.7          # row to the inner edge of the guard ring, past the PCell's own NWell
OUTSIDE = 1.0
NETS = {"P": {"g": "pb", "d": "outp", "s": "vdd"},
        "N": {"g": "pb", "d": "outn", "s": "vdd"},
        "M": {"g": "pb", "d": "pb", "s": "vdd"}}

value = params.load()["load"]
kit = Kit(CELL)

# diode in the middle, the loads of both halves in common centroid around it
counts = {"P": value["load_units"], "N": value["load_units"], "M": value["diode_units"]}
sequence = common_centroid_row(counts, dummies=value["dummies"])
row = MosRow(kit, "pmos", sequence, value["unit_w_um"], value["unit_l_um"], value["unit_ng"], GAP)
reach = CLEAR + guard.BAR["ntap1"] + OUTSIDE
tracks = row.wire(NETS, rail="vdd", reach=(reach, reach))

# n+ guard ring on vdd, with one NWell over the ring and the row
ring = guard.ring(kit, "ntap1", row.left - CLEAR, row.bottom - 0.31 - CLEAR, row.right + CLEAR,
                  tracks.top + CLEAR)
for x in (ring.left - ring.bar / 2, ring.right + ring.bar / 2):
    route.via(kit, "Metal1", "Metal2", x, tracks.y("vdd"), columns=1, rows=2)

left_end, right_end = row.left - reach, row.right + reach
for net, end in (("outp", left_end), ("vdd", left_end), ("pb", left_end), ("outn", right_end)):
    y = tracks.y(net)
    x = end if end == left_end else end - 0.5
    route.pin(kit, "Metal2", net, x, y - 0.1, x + 0.5, y + 0.1)

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
