# One row the library may refuse, drawn at each value given. Prints "drawn" or the refusal for each.
# Run: klayout -zz -r tests/cases/refusals.py -rd what=CASE -rd value=UM[,UM...] -rd out=FILE
# (CASE is mos_gap, pmos_gap, ring_KIND_DEVICE, cap_gap, cap_unrouted, cap_step, res_step, tracks,
# tie_first, terminal, lift, or a place: res_left, res_tie, cap_bottom, mos_left, mos_centre,
# loop_left (a ring), strip_bottom or place)
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard, route  # noqa: E402
from rhomatch.capacitor import CapacitorError, CapacitorRow  # noqa: E402
from rhomatch.kit import CellError, Kit, KitError  # noqa: E402
from rhomatch.mos import MosError, MosRow  # noqa: E402
from rhomatch.resistor import ResistorError, ResistorRow  # noqa: E402

what = globals()["what"]


def draw(kit, value):
    if what == "mos_gap":
        MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, value)
    elif what == "pmos_gap":
        MosRow(kit, "pmos", list("DABBAD"), 4.0, 0.5, 2, value)
    elif what.startswith("ring_"):
        _, kind, device = what.split("_")
        rail = "vdd" if device == "pmos" else "vss"
        row = MosRow(kit, device, list("DABBAD"), 4.0, 0.5, 2, 0.7)
        tracks = row.wire({"A": {"g": "ga", "d": "da", "s": rail}, "B": {"g": "gb", "d": "db", "s": rail}},
                          rail=rail)
        guard.around_row(kit, kind, row, tracks, rail, value)
    elif what == "lift":
        # a sub-cell with one pin, and a second label with no pin shape under it when value is 1
        part = kit.cell("part")
        route.pin(kit, "Metal2", "a", 0.0, 0.0, 0.5, 0.5, part)
        if value:
            kit.label("Metal2.text", "b", 2.0, 2.0, part)
        print("lifted=" + ",".join(route.lift_pins(kit, kit.place(part, 10.0, 5.0))))
        box = kit.top.dbbox()
        print(f"top_bbox={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f}")
    elif what == "cap_unrouted":
        CapacitorRow(kit, list("DBABBABD"), 2.0, value).route()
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
    elif what == "res_left":
        ResistorRow(kit, list("DABBAD"), 2.0, 8.0, 1.0, left=value)
    elif what == "res_tie":
        ResistorRow(kit, list("DABBAD"), 2.0, 8.0, 1.0).tie_dummies(value)
    elif what == "cap_bottom":
        CapacitorRow(kit, list("DBABBABD"), 5.0, 1.68, bottom=value).route()
    elif what == "mos_left":
        MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, 0.8, left=value)
    elif what == "mos_centre":
        MosRow(kit, "pmos", list("DABBAD"), 4.0, 0.5, 2, 0.8, centre=value)
    elif what == "loop_left":
        guard.ring(kit, "ptap1", value, 0.0, value + 5.0, 5.0)
    elif what == "strip_bottom":
        guard.strip(kit, "ntap1", 0.0, value, 5.0, 30.0)
    elif what == "place":
        part = kit.cell("part")
        route.pin(kit, "Metal2", "a", 0.0, 0.0, 0.5, 0.5, part)
        kit.place(part, value, 5.0)
    elif what == "terminal":
        row = MosRow(kit, "nmos", list("DABBAD"), 4.0, 0.5, 2, 0.8)
        row.wire({"A": {"g": "ga", "d": "da"}, "B": {"g": "gb", "d": "db", "s": "vss"}}, rail="vss")
    else:
        raise CellError(f"no case {what!r}")


# one line for each value, each drawn in a layout of its own; the last one is written
for value in [float(text) for text in str(globals().get("value", "0")).split(",")]:
    kit = Kit("refusals")
    try:
        draw(kit, value)
        print("drawn")
    except (MosError, CapacitorError, ResistorError, guard.GuardError, route.RouteError, KitError) as error:
        print(f"refused: {error}")
kit.write(globals()["out"])
