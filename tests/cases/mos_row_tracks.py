# A short NMOS row that takes its three source and drain tracks under itself when they do not
# fit across its active area, inside a p+ ring. Prints what the test reads.
# Run: klayout -zz -r tests/cases/mos_row_tracks.py -rd w=UM -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402

NETS = {"A": {"g": "ga", "d": "da", "s": "s"}, "B": {"g": "gb", "d": "db", "s": "s"}}

kit = Kit("mos_row_tracks")
row = MosRow(kit, "nmos", list("DABBAD"), float(globals()["w"]), 0.13, 1, 0.7)
fits = row.fits(3)
tracks = row.wire(NETS, rail="s", reach=(2.0, 2.0), below=not fits)
ring = guard.around_row(kit, "ptap1", row, tracks, "s", 0.6)
lowest = min(y - tracks.width / 2 for y in tracks.channel.values())
print(f"fits={fits}")
print(f"track_bottom={lowest:.3f} ring_inner_bottom={ring.bottom:.3f}")
kit.write(globals()["out"])
