# tia_feedback: Rf and Cf of both TIA halves. Run: klayout -zz -r cells/tia_feedback.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhomatch import route  # noqa: E402
from rhomatch.capacitor import CapacitorRow  # noqa: E402
from rhomatch.kit import CellError, Kit, rule  # noqa: E402
from rhomatch.patterns import common_centroid_row, series_chain  # noqa: E402
from rhomatch.resistor import ResistorRow  # noqa: E402
from tia import params  # noqa: E402

CELL = "tia_feedback"
HALVES = ("P", "N")
PORTS = {"P": ("inp", "outp"), "N": ("inn", "outn")}

STRAP = 0.5          # Metal2 to Metal4 straps
TRACK_STEP = 1.2     # between parallel tracks
RES_GAP = 1.0        # poly to poly between resistor units
CAP_PITCH = 4.2      # keeps TopMetal1 tabs 1.64 um apart
STACK_RISE = 1.12    # cap top edge to the centre of its via stacks
TAP_HEIGHT = 0.6

value = params.load()["feedback"]
kit = Kit(CELL)

# feedback resistors, one interleaved row
res_sequence = common_centroid_row({half: value["rf_units"] for half in HALVES},
                                   dummies=value["rf_dummies"])
res = ResistorRow(kit, res_sequence, value["rf_unit_w_um"], value["rf_unit_l_um"], RES_GAP)

# pad vias
for unit in res.units:
    if unit.group == "D":
        continue
    for side in ("top", "bottom"):
        route.via(kit, "Metal1", "Metal2", unit.x, unit.pad_y(side), columns=4, rows=1)

# series links on Metal2 tracks, nested so that none cross
chains = {half: series_chain(res_sequence, half) for half in HALVES}
spans = {}
for side, direction in (("top", 1), ("bottom", -1)):
    links = [(a, b) for half in HALVES for a, b, s in chains[half][1] if s == side]
    spans[side] = [(res.units[a].x, res.units[b].x) for a, b in links]
    pad_y = res.units[0].pad_y(side)
    for (a, b), depth in zip(links, route.nesting_depths(spans[side])):
        y = pad_y + direction * TRACK_STEP * (depth + 1)
        route.path(kit, "Metal2", [(res.units[a].x, pad_y), (res.units[a].x, y),
                                   (res.units[b].x, y), (res.units[b].x, pad_y)], STRAP)
# with two units a half has no bottom link; the port straps still keep one step clear
res_track_floor = res.units[0].pad_y("bottom") - TRACK_STEP * (
    1 + max(route.nesting_depths(spans["bottom"]), default=0))

# chain ends are the ports: input at the start, output at the end
ends = {}
for half in HALVES:
    (first, _), _, (last, last_side) = chains[half]
    if last_side != "bottom":
        raise CellError(f"{CELL}: an odd unit count leaves the end of {half} at the top")
    for place in (first, last):
        if not route.clear_of(res.units[place].x, spans["bottom"]):
            raise CellError(f"{CELL}: the port strap of unit {place} would cross a link")
    ends[half] = (res.units[first].x, res.units[last].x)

# feedback capacitors, one row under the resistors and centred on them
cap_sequence = common_centroid_row({half: value["cf_units"] for half in HALVES},
                                   dummies=value["cf_dummies"])
cap_side = value["cf_unit_um"]
cap_width = (len(cap_sequence) - 1) * CAP_PITCH + cap_side
centre = (res.left + res.right) / 2
outer_y = res_track_floor - 1.5 * TRACK_STEP
inner_y = outer_y - TRACK_STEP
stack_y = inner_y - 1.4
cap_top = stack_y - STACK_RISE
caps = CapacitorRow(kit, cap_sequence, cap_side, CAP_PITCH, left=centre - cap_width / 2,
                    bottom=cap_top - cap_side)
margin = caps.plate_margin

# each unit: top plate up to a TopMetal1 stack on the left ending on Metal3, bottom plate
# to a Metal5 stack on the right ending on Metal4
tab = rule("TM1_a")
# the PCell draws the same small top plate whatever the unit's side, and alone it is narrower
# than TM1.a, so each tab covers all of it
plate = kit.shapes_of(caps.units[0].instance.cell, "TopMetal1").bbox()
dbu = kit.layout.dbu
for unit in caps.units:
    top_x = unit.x - 0.9
    bottom_x = unit.x + 0.9
    plate_top = unit.bottom + cap_side + margin
    kit.box("TopMetal1", top_x - tab / 2, unit.bottom + plate.bottom * dbu,
            unit.left + plate.right * dbu, stack_y)
    kit.box("Metal5", bottom_x - 0.35, plate_top - 0.1, bottom_x + 0.35, stack_y)
    route.via(kit, "Metal3", "TopMetal1", top_x, stack_y)
    route.via(kit, "Metal4", "Metal5", bottom_x, stack_y)
    unit.terminals = {"in": top_x, "out": bottom_x}

# inputs on Metal3, outputs on Metal4; the P tracks enclose the N tracks
layers = {"in": "Metal3", "out": "Metal4"}
track_y = {}
for kind in ("in", "out"):
    cap_spans = {half: (min(u.terminals[kind] for u in caps.of(half)),
                        max(u.terminals[kind] for u in caps.of(half))) for half in HALVES}
    depths = route.nesting_depths([cap_spans[h] for h in HALVES])
    for half, depth in zip(HALVES, depths):
        y = inner_y + TRACK_STEP * depth
        track_y[(half, kind)] = y
        layer = layers[kind]
        for unit in caps.of(half):
            x = unit.terminals[kind]
            route.strap(kit, layer, (x, stack_y), (x, y), STRAP)
        route.strap(kit, layer, (cap_spans[half][0], y), (cap_spans[half][1], y), STRAP)

# resistor ends down to the capacitor tracks
for half in HALVES:
    for kind, x in zip(("in", "out"), ends[half]):
        y = track_y[(half, kind)]
        near = min((u.terminals[kind] for u in caps.of(half)), key=lambda t: abs(t - x))
        pad_y = res.units[0].pad_y("bottom")
        route.strap(kit, "Metal2", (x, pad_y), (x, y), STRAP)
        if y > inner_y:
            # outer track: reach the resistor end on the track's own layer. A Metal4 stack
            # passes Metal3 on its way, so where it would land on the half's Metal3 track (a row
            # of few resistor units over a wider capacitor row) it stands one step higher.
            via_y = y
            other = track_y[(half, "in")]
            spans_x = [u.terminals["in"] for u in caps.of(half)]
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

# resistor dummies: both heads shorted by Metal1 and run down to the rail
for unit in res.dummies:
    kit.box("Metal1", unit.left + 0.02, rail_bottom + 0.15, unit.left + unit.width - 0.02,
            unit.bottom + unit.length + 0.43)

# capacitor dummies: both plates joined on Metal4, which both stacks hold, then to the rail
for unit in caps.dummies:
    outward = -1 if unit.x < centre else 1
    x_out = unit.x + outward * (cap_side / 2 + margin + 1.0)
    t = unit.terminals
    route.strap(kit, "Metal4", (min(t["in"], t["out"], x_out), stack_y),
                (max(t["in"], t["out"], x_out), stack_y), STRAP)
    route.via(kit, "Metal1", "Metal4", x_out, stack_y)
    route.strap(kit, "Metal1", (x_out, stack_y), (x_out, rail_top - 0.3), STRAP)

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
