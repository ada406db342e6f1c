# A routed cap_cmim ratio row in a cell of its own, dummies tied to a ptap1 strip, pins on its tracks.
# Run: klayout -zz -r tests/cases/cap_row.py -rd cell=NAME -rd a=UNITS -rd b=UNITS -rd side=UM
#      -rd common=none|top|bottom -rd out=FILE
# Prints the gap, whether the tabs run straight to their tracks (direct=1) and each pin as pin.NET=LAYER.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import capacitor, guard, route  # noqa: E402
from rhomatch.capacitor import CapacitorRow  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402

TAP = 0.6
PIN = 0.5

values = globals()
side = float(values["side"])
common = None if values["common"] == "none" else values["common"]
kit = Kit(values["cell"])

gap = capacitor.routed_gap(side, capacitor.plate_edges(kit, side))
row = CapacitorRow(kit, common_centroid_row({"A": int(values["a"]), "B": int(values["b"])}), side, gap)
routing = row.route(common=common)

# one pin a track, named for its group and plate, or c_PLATE for a shared track
pins = {}
for (group, plate), track in routing.tracks.items():
    net = f"c_{plate}" if plate == routing.common else f"c{group.lower()}_{plate}"
    if net not in pins:
        route.pin(kit, track.layer, net, track.left - PIN / 2, track.y - PIN / 2,
                  track.left + PIN / 2, track.y + PIN / 2)
        pins[net] = track.layer

rail = guard.strip(kit, "ptap1", row.bbox.left - 1.5, row.bottom - 3.0, row.bbox.right + 1.5,
                   row.bottom - 3.0 + TAP)
row.tie_dummies(rail.center().y)
centre = rail.center()
route.pin(kit, "Metal1", "vss", centre.x - PIN / 2, centre.y - PIN / 2, centre.x + PIN / 2, centre.y + PIN / 2)
pins["vss"] = "Metal1"

words = [f"gap={gap:g}", f"direct={int(routing.direct)}"]
print(" ".join(words + [f"pin.{net}={layer}" for net, layer in pins.items()]))
kit.write(values["out"])
