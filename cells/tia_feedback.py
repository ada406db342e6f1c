# tia_feedback: Rf and Cf of both TIA halves. Run: klayout -zz -r cells/tia_feedback.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhomatch import capacitor, route  # noqa: E402
from rhomatch.capacitor import CapacitorRow  # noqa: E402
from rhomatch.kit import CellError, Kit  # noqa: E402
from rhomatch.patterns import common_centroid_row  # noqa: E402
from rhomatch.resistor import ResistorRow  # noqa: E402
from tia import params  # noqa: E402

CELL = "tia_feedback"
HALVES = ("P", "N")
PORTS = {"P": ("inp", "outp"), "N": ("inn", "outn")}

STRAP = 0.5          # Metal2 to Metal4 straps
TRACK_STEP = 1.2     # between parallel tracks
RES_GAP = 1.0        # poly to poly between resistor units
CAP_PITCH = 4.2      # leaves the TopMetal1 tabs 1.85 um apart, where TM1.b needs 1.64 um
TAP_HEIGHT = 0.6

value = params.load()["feedback"]
kit = Kit(CELL)

# feedback resistors, one interleaved row
res_sequence = common_centroid_row({half: value["rf_units"] for half in HALVES},
                                   dummies=value["rf_dummies"])
res = ResistorRow(kit, res_sequence, value["rf_unit_w_um"], value["rf_unit_l_um"], RES_GAP)

# series chains on nested Metal2 tracks; the chain ends are the ports, input at the start
# and output at the end
series = res.route_series(TRACK_STEP, STRAP)
pad_y = res.pad_y("bottom")
# with two units a half has no bottom link; the port straps still keep one step clear
res_track_floor = pad_y - TRACK_STEP * max(1, series.levels["bottom"])
ends = {}
for half in HALVES:
    chain = series.chains[half]
    if chain.end.side != "bottom":
        raise CellError(f"{CELL}: an odd unit count leaves the end of {half} at the top")
    for lead in (chain.start, chain.end):
        if lead.layer != "Metal2":
            raise CellError(f"{CELL}: the port strap of unit {lead.unit} would cross a link")
    ends[half] = (chain.start.x, chain.end.x)

# feedback capacitors, one row under the resistors and centred on them
cap_sequence = common_centroid_row({half: value["cf_units"] for half in HALVES},
                                   dummies=value["cf_dummies"])
cap_side = value["cf_unit_um"]
cap_width = (len(cap_sequence) - 1) * CAP_PITCH + cap_side
centre = (res.left + res.right) / 2
outer_y = res_track_floor - 1.5 * TRACK_STEP
inner_y = outer_y - TRACK_STEP
stack_y = inner_y - capacitor.TRACK_RISE
cap_top = stack_y - capacitor.STACK_RISE
caps = CapacitorRow(kit, cap_sequence, cap_side, CAP_PITCH - cap_side, left=centre - cap_width / 2,
                    bottom=cap_top - cap_side)
margin = caps.plate_margin

# top plates on Metal3 tracks and bottom plates on Metal4; the P tracks enclose the N tracks
routing = caps.route(TRACK_STEP, STRAP)
if routing.direct:
    raise CellError(f"{CELL}: the capacitor row's straps would cross, so its tracks change levels")
plates = {"in": "top", "out": "bottom"}
layers = {kind: routing.tracks[(HALVES[0], plate)].layer for kind, plate in plates.items()}
track_y = {(half, kind): routing.tracks[(half, plates[kind])].y for half in HALVES for kind in plates}

# resistor ends down to the capacitor tracks
for half in HALVES:
    for kind, x in zip(("in", "out"), ends[half]):
        y = track_y[(half, kind)]
        near = min((u.terminals[plates[kind]] for u in caps.of(half)), key=lambda t: abs(t - x))
        route.strap(kit, "Metal2", (x, pad_y), (x, y), STRAP)
        if y > inner_y:
            # outer track: reach the resistor end on the track's own layer. A Metal4 stack
            # passes Metal3 on its way, so where it would land on the half's Metal3 track (a row
            # of few resistor units over a wider capacitor row) it stands one step higher.
            via_y = y
            other = track_y[(half, "in")]
            spans_x = [u.terminals["top"] for u in caps.of(half)]
            if layers[kind] == "Metal4" and abs(other - y) < 1e-6 and \
                    min(spans_x) - 1.0 < x < max(spans_x) + 1.0:
                via_y = y + TRACK_STEP
            route.strap(kit, layers[kind], (x, via_y), (x, y), STRAP)
            route.strap(kit, layers[kind], (x, y), (near, y), STRAP)
            route.via(kit, "Metal2", layers[kind], x, via_y, columns=2, rows=2)
        else:
            route.strap(kit, "Metal2", (x, y), (near, y), STRAP)
            route.via(kit, "Metal2", layers[kind], near, y, columns=2, rows=2)
        net = PORTS[half][0 if kind == "in" else 1]
        pin_y = (pad_y + res_track_floor) / 2
        route.pin(kit, "Metal2", net, x - STRAP / 2, pin_y - STRAP / 2, x + STRAP / 2,
                  pin_y + STRAP / 2)

# substrate tie along the bottom, which is vss
rail_top = caps.units[0].bottom - margin - 1.5
rail_bottom = rail_top - TAP_HEIGHT
left = min(res.left, caps.units[0].left - margin) - 0.5
right = max(res.right, caps.units[-1].left + cap_side + margin) + 0.5
tap = kit.pcell("ptap1", w=f"{right - left:.3f}u", l=f"{TAP_HEIGHT}u")
kit.place(tap, left, rail_bottom)
route.pin(kit, "Metal1", "vss", left + 0.3, rail_bottom + 0.15, right - 0.3, rail_top - 0.15)

# resistor dummies: both heads shorted by Metal1 and run down to the rail; capacitor dummies:
# both plates joined on Metal4, then to the rail
res.tie_dummies(rail_bottom + 0.15)
caps.tie_dummies(rail_top - 0.3)

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
