# The values that four refusals name, each drawn in a sub-cell of its own with its tap: a unit width
# that carries the tracks, a gap, a split and a row of three groups.
# Run: klayout -zz -r tests/cases/named_values.py -rd width=UM -rd gap=UM -rd split=A6,B10
#      -rd row=DABBCD... -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard, mos  # noqa: E402
from rhomatch.kit import Kit, snap  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402
from rhomatch.patterns import common_centroid_row, groups_of  # noqa: E402

SPACE = 3.0
kit = Kit("named_values")


def ringed(name, sequence, width, fingers, gap):
    cell = kit.cell(name)
    row = MosRow(kit, "nmos", sequence, width, 0.5, fingers, gap, cell=cell)
    nets = {group: {"g": f"g{group.lower()}", "d": f"d{group.lower()}", "s": "vss"}
            for group in groups_of(sequence)}
    tracks = row.wire(nets, "vss")
    guard.around_row(kit, "ptap1", row, tracks, "vss", guard.least_clearance("ptap1", "nmos"))
    return cell


def counts(text):
    return {item[0]: int(item[1:]) for item in text.split(",")}


cells = [
    ringed("tracks", list("DABBAD"), float(globals()["width"]), 1, mos.least_gap("nmos")),
    ringed("gap", list("DABBAD"), 4.0, 2, float(globals()["gap"])),
    ringed("split", common_centroid_row(counts(globals()["split"])), 2.0, 1, mos.least_gap("nmos")),
    ringed("row", list(globals()["row"]), 2.0, 1, mos.least_gap("nmos")),
]
x = 0.0
for cell in cells:
    box = cell.dbbox()
    kit.place(cell, snap(x - box.left), snap(-box.bottom))
    x += box.width() + SPACE
kit.write(globals()["out"])
