# A small block for the LEF writer, with ports a and y on Metal2, vss on Metal4 and vdd on Metal5.
# Run: klayout -zz -r tests/cases/lef_cells.py -rd case=CASE -rd out=FILE
# (CASE is clean, no_pins, vdd_twice, unpinned, y_missing, stranger, boundary, boundary_short,
# boundary_twice, boundary_bent or kit_boundary)
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import route  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402

case = globals()["case"]
kit = Kit("block")

# inner metal
kit.box("Metal1", 0.0, 0.0, 6.0, 0.5)
kit.box("Metal2", 0.0, 1.0, 6.0, 1.5)

# ports
if case != "no_pins":
    route.pin(kit, "Metal2", "a", 0.0, 2.0, 0.5, 2.5)
    if case == "unpinned":
        kit.box("Metal2", 5.5, 2.0, 6.0, 2.5)
        kit.label("Metal2.text", "y", 5.75, 2.25)
    elif case != "y_missing":
        route.pin(kit, "Metal2", "y", 5.5, 2.0, 6.0, 2.5)
    route.pin(kit, "Metal4", "vss", 2.5, 0.0, 3.5, 1.0)
    route.pin(kit, "Metal5", "vdd", 2.5, 3.0, 3.5, 4.0)
    if case == "vdd_twice":
        route.pin(kit, "Metal5", "vdd", 0.0, 3.0, 1.0, 4.0)
    if case == "stranger":
        route.pin(kit, "Metal3", "z", 2.5, 2.0, 3.0, 2.5)

# outlines: the right edge lies on the metal's, or 5 nm inside it
if case in ("boundary", "boundary_twice"):
    kit.box("prBoundary", -1.0, -0.5, 6.0, 5.0)
if case == "boundary_short":
    kit.box("prBoundary", -1.0, -0.5, 5.995, 5.0)
if case == "boundary_twice":
    kit.box("prBoundary.boundary", -1.0, -0.5, 6.5, 5.0)
if case == "boundary_bent":
    corners = [(-1.0, -0.5), (6.0, -0.5), (6.0, 5.0), (3.0, 5.0), (3.0, 4.5), (-1.0, 4.5)]
    kit.top.shapes(kit.layer("prBoundary")).insert(kit.db.DPolygon([kit.db.DPoint(x, y) for x, y in corners]))
if case == "kit_boundary":
    # drawn twice, as a script that draws more after a first outline would
    kit.draw_boundary()
    kit.draw_boundary()

kit.write(globals()["out"])
