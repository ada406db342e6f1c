# A small block for the LEF writer, with ports a and y on Metal2, vss on Metal4 and vdd on Metal5.
# Run: klayout -zz -r tests/cases/lef_cells.py -rd case=CASE -rd out=FILE
# (CASE is clean, no_pins, vdd_twice, unpinned or stranger)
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
    else:
        route.pin(kit, "Metal2", "y", 5.5, 2.0, 6.0, 2.5)
    route.pin(kit, "Metal4", "vss", 2.5, 0.0, 3.5, 1.0)
    route.pin(kit, "Metal5", "vdd", 2.5, 3.0, 3.5, 4.0)
    if case == "vdd_twice":
        route.pin(kit, "Metal5", "vdd", 0.0, 3.0, 1.0, 4.0)
    if case == "stranger":
        route.pin(kit, "Metal3", "z", 2.5, 2.0, 3.0, 2.5)

kit.write(globals()["out"])
