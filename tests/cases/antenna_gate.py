# A lone nmos gate with a Metal1 line on its gate contact and no diode, for the kit's antenna rules.
# The line is drawn long enough for the gate's Metal1 to reach ratio times the gate area.
# Prints the gate area, the Metal1 area on the gate and the line's length.
# Run: klayout -zz -r tests/cases/antenna_gate.py -rd ratio=RATIO -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import mos  # noqa: E402
from rhomatch.kit import CellError, Kit, rule, snap  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402

WIDTH = 0.15
LENGTH = 0.13

ratio = float(globals()["ratio"])
kit = Kit("antenna_gate")
dbu = kit.layout.dbu

# the gate and its contact
row = MosRow(kit, "nmos", ["A"], WIDTH, LENGTH, 1, mos.least_gap("nmos"), matched=False)
x, y = row.units[0].x, row.pad_y
gate_area = (kit.shapes_of(kit.top, "GatPoly") & kit.shapes_of(kit.top, "Activ")).area() * dbu ** 2


def gate_metal():
    probe = kit.db.Region(kit.db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(dbu))
    return kit.shapes_of(kit.top, "Metal1").merged().interacting(probe)


# the line, up from the contact
pad = gate_metal()
width = rule("M1_a")
wanted = ratio * gate_area - pad.area() * dbu ** 2
if wanted <= 0:
    raise CellError(f"the contact alone has more Metal1 than ratio {ratio} asks for")
top = snap(pad.bbox().top * dbu + wanted / width)
kit.box("Metal1", x - width / 2, y, x + width / 2, top)

metal_area = gate_metal().area() * dbu ** 2
print(f"gate {gate_area:.6f} metal1 {metal_area:.6f} line {top - y:.3f}")
kit.write(globals()["out"])
