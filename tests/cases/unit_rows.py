# A resistor or capacitor row of the library at the sizes given, with what it drew measured.
# Run: klayout -zz -r tests/cases/unit_rows.py -rd row=rppd|cmim -rd size=UM [-rd length=UM] [-rd gap=UM] -rd out=FILE
# Prints name=value words: for rppd each unit's PolyRes length and the least x gap between
# neighbouring units on pSD, SalBlock and EXTBlock; for cmim the MIM area of one unit.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch.capacitor import CapacitorRow, plate_edges, routed_gap  # noqa: E402
from rhomatch.kit import CellError, Kit  # noqa: E402
from rhomatch.resistor import ResistorRow  # noqa: E402

values = globals()
kit = Kit("unit_rows")
dbu = kit.layout.dbu
row = values["row"]
size = float(values["size"])
words = {}
if row == "rppd":
    ResistorRow(kit, list("DABBAD"), size, float(values["length"]), float(values["gap"]))
    bodies = sorted(kit.shapes_of(kit.top, "PolyRes").merged().each(), key=lambda p: p.bbox().left)
    words["units"] = len(bodies)
    words["body_lengths"] = ",".join(sorted({f"{p.bbox().height() * dbu:.3f}" for p in bodies}))
    for layer in ("pSD", "SalBlock", "EXTBlock"):
        boxes = sorted((p.bbox() for p in kit.shapes_of(kit.top, layer).merged().each()),
                       key=lambda b: b.left)
        if len(boxes) != len(bodies):
            raise CellError(f"{layer}: {len(boxes)} shapes for {len(bodies)} units")
        words[f"space_{layer}"] = f"{min(b.left - a.right for a, b in zip(boxes, boxes[1:])) * dbu:.3f}"
elif row == "cmim":
    CapacitorRow(kit, list("DAD"), size, routed_gap(size, plate_edges(kit, size)))
    plates = list(kit.shapes_of(kit.top, "MIM").merged().each())
    words["units"] = len(plates)
    words["mim_area"] = f"{max(p.area() for p in plates) * dbu * dbu:.3f}"
else:
    raise CellError(f"no row {row!r}; rows are rppd and cmim")
print(" ".join(f"{key}={value}" for key, value in words.items()))
kit.write(values["out"])
