# tia_input_pair: input NMOS of both TIA halves. Run: klayout -zz -r cells/tia_input_pair.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhomatch import guard  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402
from tia import params  # noqa: E402

CELL = "tia_input_pair"
GAP = 0.7            # active to active between units
CLEAR = 0.6          # row to the inner edge of the guard ring
OUTSIDE = 1.0        # tracks past the ring, where the pins sit
NETS = {"P": {"g": "inp", "d": "outp", "s": "vss"},
        "N": {"g": "inn", "d": "outn", "s": "vss"}}

value = params.load()["input"]
kit = Kit(CELL)

# one row, both halves interleaved
sequence = common_centroid_row({half: value["units"] for half in NETS}, dummies=value["dummies"])
row = MosRow(kit, "nmos", sequence, value["unit_w_um"], value["unit_l_um"], value["unit_ng"], GAP)
reach = CLEAR + guard.BAR["ptap1"] + OUTSIDE
# a unit too short for its three source and drain tracks gets them under the row
channel = {net for nets in NETS.values() for net in (nets["d"], nets["s"])}
tracks = row.wire(NETS, rail="vss", reach=(reach, reach), below=not row.fits(len(channel)))

# p+ guard ring on vss
guard.around_row(kit, "ptap1", row, tracks, "vss", CLEAR)

# pins: half P on the left, half N on the right
tracks.pins(left=("inp", "outp"), right=("inn", "outn"))

# vss taken out at the row's axis, above the ring
tracks.riser("vss", (row.left + row.right) / 2, tracks.top + reach)

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
