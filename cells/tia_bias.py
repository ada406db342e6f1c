# tia_bias: beta multiplier with its rppd resistor and start-up, and the sink that feeds the load
# mirror. Run: klayout -zz -r cells/tia_bias.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhomatch import guard, route  # noqa: E402
from rhomatch.kit import CellError, Kit  # noqa: E402
from rhomatch.mos import POLY_OVERHANG, MosRow  # noqa: E402
from rhomatch.patterns import common_centroid_row, series_chain  # noqa: E402
from rhomatch.resistor import ResistorRow  # noqa: E402
from tia import params  # noqa: E402

CELL = "tia_bias"
GAP = 0.7            # active to active between units
CLEAR = 0.7          # rows to the inner edge of a guard ring
ROW_SPACE = 1.0      # gate tracks of one row to the poly of the next
BELOW = 2.6          # room for the tracks under the pull-up
RING_SPACE = 1.5     # between the two rings
SPINE_STEP = 1.0     # Metal3 spines, right of the rings
SPINE = 0.4
RES_GAP = 1.0
TAP_HEIGHT = 0.6
SPINES = ["vss", "vdd", "nb", "nx", "su", "pb", "ns"]
PINS = ["vss", "vdd", "pb"]

value = params.load()
bias = value["bias"]
startup = value["startup"]
unit = value["feedback"]
dummies = bias["dummies"]
nmos_unit = (bias["n_unit_w_um"], bias["n_unit_l_um"], bias["n_unit_ng"])
pmos_unit = (bias["p_unit_w_um"], bias["p_unit_l_um"], bias["p_unit_ng"])
kit = Kit(CELL)
if (startup["sense_w_um"], startup["sense_l_um"]) != (bias["n_unit_w_um"], bias["n_unit_l_um"]):
    raise CellError(f"{CELL}: the sense device sits in the sink row, so it must be one sink unit")

# NMOS rows, centred on x = 0: the 1:K pair, the sink with the sense device in its middle, the kick
pair = common_centroid_row({"A": bias["diode_units"], "B": bias["k"] * bias["diode_units"]},
                           dummies=dummies)
sink = common_centroid_row({"S": bias["sink_units"], "T": 1}, dummies=dummies)
nmos_plan = [
    (pair, nmos_unit, {"A": {"g": "nb", "d": "nb", "s": "vss"},
                       "B": {"g": "nb", "d": "nx", "s": "ns"}}),
    (sink, nmos_unit, {"S": {"g": "nb", "d": "pb", "s": "vss"},
                       "T": {"g": "nb", "d": "su", "s": "vss"}}),
    (["K"], (startup["kick_w_um"], startup["kick_l_um"], 1), {"K": {"g": "su", "d": "nx", "s": "vss"}}),
]
rows = []
bottom = 0.0
for sequence, size, nets in nmos_plan:
    row = MosRow(kit, "nmos", sequence, *size, GAP, bottom=bottom, centre=0.0,
                 matched=len(sequence) > 1)
    rows.append((row, nets, "vss", False))
    bottom = row.tracks_top() + ROW_SPACE + POLY_OVERHANG
nmos_top = rows[-1][0].tracks_top()

# PMOS rows in one NWell: the pair, then the weak pull-up with its tracks under it
p_ring_bottom = nmos_top + CLEAR + guard.BAR["ptap1"] + RING_SPACE + guard.BAR["ntap1"]
p_pair = common_centroid_row({"A": bias["p_units"], "B": bias["p_units"]}, dummies=dummies)
pmos_pair = MosRow(kit, "pmos", p_pair, *pmos_unit, GAP, centre=0.0,
                   bottom=p_ring_bottom + CLEAR + POLY_OVERHANG + 0.31)
rows.append((pmos_pair, {"A": {"g": "nx", "d": "nb", "s": "vdd"},
                         "B": {"g": "nx", "d": "nx", "s": "vdd"}}, "vdd", False))
pullup = MosRow(kit, "pmos", ["U"], startup["pullup_w_um"], startup["pullup_l_um"], 1, GAP,
                centre=0.0, bottom=pmos_pair.tracks_top() + ROW_SPACE + BELOW, matched=False)
rows.append((pullup, {"U": {"g": "vss", "d": "su", "s": "vdd"}}, "vdd", True))

# rings share their inner width; spines start right of the wider ring
half = max(max(-row.left, row.right) for row, *_ in rows) + CLEAR
ring_right = half + guard.BAR["ntap1"]
spine_x = {net: ring_right + SPINE_STEP * (k + 1) for k, net in enumerate(SPINES)}
reach_right = max(spine_x.values()) + SPINE_STEP / 2

attach = {net: [] for net in SPINES}
for row, nets, rail, below in rows:
    # gate and channel tracks of a diode meet at their spine
    tracks = row.wire(nets, rail, reach=(row.left + half + 1.0, reach_right - row.right), below=below,
                      jumpers=False)
    for net, y in list(tracks.channel.items()) + list(tracks.gate.items()):
        attach[net].append(y)
        route.via(kit, "Metal2", "Metal3", spine_x[net], y, columns=1, rows=1)
    row.tracks = tracks

# guard rings, each tied to its rail track where that crosses the side bars
n_rows = [row for row, *_ in rows if row.device == "nmos"]
p_rows = [row for row, *_ in rows if row.device == "pmos"]
p_ring = guard.ring(kit, "ptap1", -half, -POLY_OVERHANG - CLEAR, half, nmos_top + CLEAR)
n_ring = guard.ring(kit, "ntap1", -half, p_ring_bottom, half, p_rows[-1].tracks.top + CLEAR)
for ring, members, rail in ((p_ring, n_rows, "vss"), (n_ring, p_rows, "vdd")):
    for row in members:
        if rail in row.tracks.channel:
            for x in (ring.left - ring.bar / 2, ring.right + ring.bar / 2):
                route.via(kit, "Metal1", "Metal2", x, row.tracks.channel[rail], columns=1, rows=1)

# Rs, right of the spines, with dummies tied to a substrate tap under it
sequence = common_centroid_row({"R": bias["rs_units"]}, dummies=dummies)
res = ResistorRow(kit, sequence, unit["rf_unit_w_um"], unit["rf_unit_l_um"], RES_GAP,
                  left=reach_right + 2.0, bottom=2.0)
(first, _), links, (last, last_side) = series_chain(sequence, "R")
if last_side != "bottom":
    raise CellError(f"{CELL}: an odd count of Rs units leaves its vss end at the top")
# pad vias, except at the vss end, which drops to the tap in Metal1
for place, resistor in enumerate(res.units):
    if resistor.group != "R":
        continue
    for side in ("top", "bottom") if place != last else ("top",):
        route.via(kit, "Metal1", "Metal2", resistor.x, resistor.pad_y(side), columns=4, rows=1)
for a, b, side in links:
    y = res.units[a].pad_y(side)
    route.strap(kit, "Metal2", (res.units[a].x, y), (res.units[b].x, y), 0.5)
# Rs reaches its spines on Metal4, above the row tracks that end under the spines
ns_y = res.units[first].pad_y("bottom")
route.via(kit, "Metal2", "Metal4", res.units[first].x, ns_y, columns=2, rows=2)
route.strap(kit, "Metal4", (spine_x["ns"], ns_y), (res.units[first].x, ns_y), 0.5)
route.via(kit, "Metal3", "Metal4", spine_x["ns"], ns_y, columns=1, rows=1)
attach["ns"].append(ns_y)

rail_top = res.units[0].pad_y("bottom") - 1.2
rail_bottom = rail_top - TAP_HEIGHT
tap_left, tap_right = res.left - 0.5, res.right + 0.5
kit.place(kit.pcell("ptap1", w=f"{tap_right - tap_left:.3f}u", l=f"{TAP_HEIGHT}u"), tap_left, rail_bottom)
rail_y = (rail_top + rail_bottom) / 2
kit.box("Metal1", tap_left + 0.3, rail_bottom + 0.15, tap_right - 0.3, rail_top - 0.15)
route.via(kit, "Metal1", "Metal4", tap_left + 0.8, rail_y, columns=2, rows=2)
route.strap(kit, "Metal4", (spine_x["vss"], rail_y), (tap_left + 0.8, rail_y), 0.5)
route.via(kit, "Metal3", "Metal4", spine_x["vss"], rail_y, columns=1, rows=1)
attach["vss"].append(rail_y)
end = res.units[last]
kit.box("Metal1", end.x - 0.4, rail_bottom + 0.15, end.x + 0.4, end.pad_y("bottom"))
res.tie_dummies(rail_bottom + 0.15)

# spines, with the cell's pins at their top ends
for net, ys in attach.items():
    if not ys:
        raise CellError(f"{CELL}: nothing reaches the {net} spine")
    x = spine_x[net]
    route.strap(kit, "Metal3", (x, min(ys)), (x, max(ys)), SPINE)
    if net in PINS:
        route.pin(kit, "Metal3", net, x - SPINE / 2, max(ys) - 0.4, x + SPINE / 2, max(ys))

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
