# tia_load_mirror: mirror diode and the PMOS loads of both halves. Run: klayout -zz -r cells/tia_load_mirror.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhomatch import guard  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402
from tia import params  # noqa: E402

CELL = "tia_load_mirror"
GAP = 0.7
CLEAR = 0.7          # row to the inner edge of the guard ring, past the PCell's own NWell
OUTSIDE = 1.0
NETS = {"P": {"g": "pb", "d": "outp", "s": "vdd"},
        "N": {"g": "pb", "d": "outn", "s": "vdd"},
        "M": {"g": "pb", "d": "pb", "s": "vdd"}}

value = params.load()["load"]
kit = Kit(CELL)

# diode in the middle, the loads of both halves in common centroid around it
counts = {"P": value["load_units"], "N": value["load_units"], "M": value["diode_units"]}
sequence = common_centroid_row(counts, dummies=value["dummies"])
row = MosRow(kit, "pmos", sequence, value["unit_w_um"], value["unit_l_um"], value["unit_ng"], GAP)
reach = CLEAR + guard.BAR["ntap1"] + OUTSIDE
tracks = row.wire(NETS, rail="vdd", reach=(reach, reach))

# n+ guard ring on vdd, with one NWell over the ring and the row
guard.around_row(kit, "ntap1", row, tracks, "vdd", CLEAR)
tracks.pins(left=("outp", "pb"), right=("outn",))

# vdd taken out at the row's axis, above the ring
tracks.riser("vdd", (row.left + row.right) / 2, tracks.top + reach)

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
