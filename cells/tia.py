# tia: the whole TIA, placing its four sub-cells and routing them. Run:
# klayout -zz -r cells/tia.py -rd out=FILE [-rd gds=FOLDER of the sub-cells' GDS]
#
# Floorplan, bottom to top, all on the block's axis x = 0:
#   tia_bias         centred; its pins (vss, vdd, pb) sit at the top of its spines
#   tia_feedback     Rf and Cf of both halves; ports on Metal2 straps under the resistors
#   tia_input_pair   flipped upside down, so its vss riser points down to the vss star
#   tia_load_mirror  its vdd riser points up to the vdd star
# Each half's four nets run on straight Metal3 columns at the x of the feedback's port straps.
# An output column takes the load current from the mirror's track to the pair's track and goes
# on to Rf, so the point where the current enters the pair's track is also where Rf senses it.
# vdd and vss each have one star point on the axis, the top cell's only pin of that supply (vdd
# on Metal5, vss on Metal4); the halves' rail tracks are fed from it at the row's axis, and the
# bias has its own strap.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

from rhomatch import route  # noqa: E402
from rhomatch.kit import CellError, Kit  # noqa: E402

CELL = "tia"
GAP = 1.0            # between sub-cells stacked on the axis
STAR_DROP = 1.2      # pair riser end to the vss star
COLUMN = 0.5         # Metal3 columns of the halves' nets
STRAP = 1.0          # supply straps, vss on Metal4 and vdd on Metal5
SIDE = 1.5           # right-hand supply and pb columns, their pitch and distance
PAD = 1.6            # star pads, vss on Metal4 and vdd on Metal5

folder = Path(globals().get("gds", "build/gds"))
kit = Kit(CELL)


class Sub:
    """A sub-cell read once from its own GDS: its box and labels in its own coordinates, and,
    once placed, in the top cell's."""

    def __init__(self, name):
        source = db.Layout()
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise CellError(f"{CELL}: {path} is not built")
        source.read(str(path))
        self.cell = kit.layout.create_cell(name)
        self.cell.copy_tree(source.top_cell())
        self.local_box = self.cell.dbbox()
        self.labels = {}
        for layer_index in kit.layout.layer_indexes():
            for shape in self.cell.shapes(layer_index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, []).append(shape.dtext.trans.disp.to_p())
        self.trans = None

    def local(self, net):
        places = self.labels.get(net)
        if not places or len(places) != 1:
            raise CellError(f"{CELL}: expected one {net} pin in a sub-cell, found {places}")
        return places[0]

    def place(self, dx, dy, flip_y=False):
        self.trans = db.DCplxTrans(1.0, 0, flip_y, dx, dy)
        kit.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.trans * self.local_box
        return self

    def pin(self, net):
        return self.trans * self.local(net)


# --- placement -----------------------------------------------------------------------------
bias = Sub("tia_bias")
bias.place(-bias.local_box.center().x, -bias.local_box.bottom)

feedback = Sub("tia_feedback")
feedback.place(-feedback.local("vss").x, bias.box.top + GAP - feedback.local_box.bottom)

# the pair upside down: local y becomes -y, so its bottom edge is -top
pair = Sub("tia_input_pair")
riser_end = pair.local_box.top        # the vss riser reaches the pair's top edge
# room under the pair: the riser's end, the star and its strap, then the feedback
star_y = feedback.box.top + GAP + STRAP / 2 + PAD / 2
pair.place(-pair.local("vss").x, star_y + STAR_DROP + riser_end, flip_y=True)

mirror = Sub("tia_load_mirror")
mirror.place(-mirror.local("vdd").x, pair.box.top + GAP - mirror.local_box.bottom)

# --- the halves' columns -------------------------------------------------------------------
# Each net runs straight down at the x of its port strap in the feedback cell. Every column
# must land on its track in the pair (and, for an output, in the mirror) and stay clear of
# the supply risers on the axis.
pair_span = (pair.box.left + 1.0, pair.box.right - 1.0)
for net in ("inp", "inn", "outp", "outn"):
    x = feedback.pin(net).x
    if not pair_span[0] < x < pair_span[1]:
        raise CellError(f"{CELL}: the {net} port of the feedback cell, x = {x:.2f}, is outside "
                        f"the pair's tracks")
    if abs(x) < 1.2:
        raise CellError(f"{CELL}: the {net} column at x = {x:.2f} would touch a supply riser")

for net in ("inp", "inn", "outp", "outn"):
    x = feedback.pin(net).x
    bottom = feedback.pin(net).y
    top_y = (mirror.pin(net).y if net in ("outp", "outn") else pair.pin(net).y)
    route.strap(kit, "Metal3", (x, bottom), (x, top_y), COLUMN)
    route.via(kit, "Metal2", "Metal3", x, bottom, columns=1, rows=2)
    # pair tracks are narrow and close together: one row of vias along the track
    route.via(kit, "Metal2", "Metal3", x, pair.pin(net).y, columns=2, rows=1)
    if net in ("outp", "outn"):
        route.via(kit, "Metal2", "Metal3", x, mirror.pin(net).y, columns=2, rows=2)
        # the port sits where the load current enters the pair's track, which Rf senses
        y = pair.pin(net).y
    else:
        y = (bottom + pair.pin(net).y) / 2
    route.pin(kit, "Metal3", net, x - COLUMN / 2, y - 0.25, x + COLUMN / 2, y + 0.25)

# --- supplies -----------------------------------------------------------------------------
x_vss = max(mirror.box.right, pair.box.right, feedback.box.right) + SIDE
x_vdd = x_vss + SIDE
x_pb = x_vdd + SIDE


def star(net, layer, y, column, bias_columns):
    """A supply's star pad and pin on the axis at y, joined to the riser under it on Metal3,
    and the bias's own strap on layer: out to column, down, and into the bias's spine."""
    route.via(kit, "Metal3", layer, 0.0, y, columns=2, rows=2)
    route.pin(kit, layer, net, -PAD / 2, y - PAD / 2, PAD / 2, y + PAD / 2)
    end = bias.pin(net)
    route.path(kit, layer, [(0.0, y), (column, y), (column, end.y), (end.x, end.y)], STRAP)
    route.via(kit, "Metal3", layer, end.x, end.y, columns=bias_columns, rows=2)


# vss star: under the pair's riser, on the axis
riser = pair.pin("vss")
route.strap(kit, "Metal3", (0.0, riser.y), (0.0, star_y), COLUMN)
star("vss", "Metal4", star_y, x_vss, bias_columns=1)
# the feedback's substrate tie carries no current; it joins the bias's strap
tie = feedback.pin("vss")
route.via(kit, "Metal1", "Metal4", tie.x, tie.y, columns=4, rows=1)
route.strap(kit, "Metal4", (tie.x, tie.y), (x_vss, tie.y), STRAP)

# vdd star: on the end of the mirror's riser. vdd runs on Metal5, so its strap crosses the
# vss strap whichever of the bias's two pins is higher; its via to the bias needs two columns
# for the Metal4 area on the way
star("vdd", "Metal5", mirror.pin("vdd").y, x_vdd, bias_columns=2)

# pb: from the bias's sink up the right-hand side to the right end of the mirror's pb track
bias_pb = bias.pin("pb")
mirror_pb = mirror.pin("pb")
route.via(kit, "Metal3", "Metal4", bias_pb.x, bias_pb.y, columns=1, rows=2)
route.strap(kit, "Metal4", (bias_pb.x, bias_pb.y), (x_pb, bias_pb.y), COLUMN)
route.via(kit, "Metal3", "Metal4", x_pb, bias_pb.y, columns=2, rows=2)
route.strap(kit, "Metal3", (x_pb, bias_pb.y), (x_pb, mirror_pb.y), COLUMN)
route.via(kit, "Metal2", "Metal3", x_pb, mirror_pb.y, columns=2, rows=2)
route.strap(kit, "Metal2", (mirror.box.right - 0.5, mirror_pb.y), (x_pb, mirror_pb.y), COLUMN)

# the block's outline, which the LEF's SIZE takes
kit.draw_boundary()

kit.write(globals().get("out", f"build/gds/{CELL}.gds"))
