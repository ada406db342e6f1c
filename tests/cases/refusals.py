# One row the library may refuse, drawn at the value given. Prints "drawn" or the refusal.
# Run: klayout -zz -r tests/cases/refusals.py -rd what=CASE -rd value=UM -rd out=FILE
# (CASE is mos_gap, cap_gap, cap_step, res_step, tracks, tie_first or terminal)
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch.capacitor import CapacitorError, CapacitorRow  # noqa: E402
from rhomatch.kit import CellError, Kit  # noqa: E402
from rhomatch.mos import MosError, MosRow  # noqa: E402
from rhomatch.resistor import ResistorError, ResistorRow  # noqa: E402

what = globals()["what"]
value = float(globals().get("value", "0"))
kit = Kit("refusals")
try:
    if what == "mos_gap":
        MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, value)
    elif what == "cap_gap":
        caps = CapacitorRow(kit, list("DBABBABD"), 5.0, value)
        caps.route()
        box = caps.bbox
        print(f"bbox={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f}")
        box = kit.top.dbbox()
        print(f"cell_bbox={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f}")
    elif what == "cap_step":
        CapacitorRow(kit, list("DBABBABD"), 5.0, 1.68).route(step=value)
    elif what == "res_step":
        ResistorRow(kit, list("DBABBBBABD"), 2.0, 8.0, 1.0).route_series(step=value)
    elif what == "tracks":
        row = MosRow(kit, "nmos", list("DABBAD"), value, 0.5, 1, 0.8)
        row.wire({"A": {"g": "ga", "d": "da", "s": "vss"}, "B": {"g": "gb", "d": "db", "s": "vss"}},
                 rail="vss")
    elif what == "tie_first":
        CapacitorRow(kit, list("DBABBABD"), 5.0, 1.68).tie_dummies(-5.0)
    elif what == "terminal":
        row = MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, 0.8)
        row.wire({"A": {"g": "ga", "d": "da"}, "B": {"g": "gb", "d": "db", "s": "vss"}}, rail="vss")
    else:
        raise CellError(f"no case {what!r}")
    print("drawn")
except (MosError, CapacitorError, ResistorError) as error:
    print(f"refused: {error}")
kit.write(globals()["out"])
