# A 1:3 cap_cmim ratio (A 2 units, B 6) routed with one plate common to both groups, or with none.
# Run: klayout -zz -r tests/cases/common_plate.py -rd common=top|bottom|none -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch.capacitor import CapacitorError, CapacitorRow  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402

common = globals()["common"]
kit = Kit("common_plate")
row = CapacitorRow(kit, common_centroid_row({"A": 2, "B": 6}), 5.0, 1.68)
try:
    routing = row.route(common=None if common == "none" else common)
except CapacitorError as error:
    print(f"refused: {error}")
else:
    tracks = {(group, plate): track.y for (group, plate), track in routing.tracks.items()}
    print(" ".join(f"{group}_{plate}={y:.3f}" for (group, plate), y in sorted(tracks.items())))
kit.write(globals()["out"])
