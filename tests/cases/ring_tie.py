# The review's ringed pair: D A B B A D nmos, 4 um in 2 fingers, 0.5 um long, 0.8 um apart, wired
# with the default reach and ringed at 0.5 um, all in a sub-cell. Prints what the test reads.
# Run: klayout -zz -r tests/cases/ring_tie.py [-rd tie=0] -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.mos import POLY_OVERHANG, MosRow  # noqa: E402

kit = Kit("ring_tie")
part = kit.cell("pair")
row = MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, 0.8, cell=part)
tracks = row.wire({"A": {"g": "ga", "d": "da", "s": "vss"},
                   "B": {"g": "gb", "d": "db", "s": "vss"}}, rail="vss")
if globals().get("tie") == "0":
    # the same ring with no tie to the rail, for the test to tell a floating ring
    below = min([row.bottom - POLY_OVERHANG] + [y - tracks.width / 2 for y in tracks.channel.values()])
    ring = guard.ring(kit, "ptap1", row.left - 0.5, below - 0.5, row.right + 0.5, tracks.top + 0.5,
                      cell=part)
else:
    ring = guard.around_row(kit, "ptap1", row, tracks, "vss", 0.5)
kit.place(part, 10.0, 20.0)
print(f"rail_y={tracks.y('vss') + 20.0:.3f} bars={ring.left - ring.bar / 2 + 10.0:.3f},"
      f"{ring.right + ring.bar / 2 + 10.0:.3f}")
for name, box in (("bbox", row.bbox + ring.bbox), ("cell_bbox", part.dbbox())):
    print(f"{name}={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f}")
kit.write(globals()["out"])
