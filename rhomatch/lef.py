"""The LEF abstract of a block drawn with the library, read back from its GDS.

    python -m rhomatch.lef GDS CELL OUT --netlist NETLIST --power vdd --ground vss [--single vss]
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import KitError, grid, layer_names, layer_number
from .route import METALS

LAYERS = METALS[METALS.index("Metal1"):]

# purposes that are metal on the wafer
METAL_PURPOSES = ("drawing", "filler")

# the kit's cells draw their boundary on the second
BOUNDARY_LAYERS = ("prBoundary", "prBoundary.boundary")

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT",
              "ipin": "INPUT", "opin": "OUTPUT", "iopin": "INOUT"}


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    ports: list          # each a list of (layer, db.Polygon)

    @property
    def shapes(self):
        return [shape for port in self.ports for shape in port]


# netlist

def statements(text):
    """Lines of a SPICE deck with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    return joined


def read_ports(path, cell):
    """(name, direction) of each port of .subckt cell, in the order of the .subckt line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"netlist {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"netlist {path} can't be read: {error}") from None

    lines = statements(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        if re.search(rf"^\*+\s*\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
            raise LefError(f"{path}: .subckt {cell} is commented out; netlist with top_is_subckt set")
        raise LefError(f"{path} holds no .subckt {cell}")

    ports = []
    for word in lines[start].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise LefError(f"{path}: .subckt {cell} names {', '.join(repeated)} more than once")

    # xschem writes either *.PININFO name:I ... or one *.ipin, *.opin or *.iopin line a port
    directions = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].upper() == "*.PININFO":
            for word in words[1:]:
                name, _, kind = word.rpartition(":")
                if kind.upper() in DIRECTIONS:
                    directions[name] = DIRECTIONS[kind.upper()]
        elif words[0].lower() in ("*.ipin", "*.opin", "*.iopin"):
            for name in words[1:]:
                directions[name] = DIRECTIONS[words[0][2:].lower()]
    undirected = [port for port in ports if port not in directions]
    if undirected:
        raise LefError(f"{path}: .subckt {cell} gives no direction for {', '.join(undirected)} "
                       f"(as *.PININFO or *.ipin, *.opin, *.iopin comments)")
    return [(port, directions[port]) for port in ports]


# layout

def load(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"GDS file {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"GDS file {path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"GDS file {path} has no cell {cell}")
    return layout, top


def layer_index(layout, name):
    """Index of a kit layer in the layout, or None where the kit or the layout lacks it."""
    try:
        number, datatype = layer_number(name)
    except KitError:
        return None
    return layout.find_layer(number, datatype)


def describe(layout, layer, polygon):
    box = polygon.bbox().to_dtype(layout.dbu)
    return f"{layer} ({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"


def name_of(layout, index):
    info = layout.get_info(index)
    return layer_names().get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")


def outline(layout, top):
    """The box that SIZE gives: the top cell's own prBoundary shape, or without one the bounding
    box of everything in the cell. Anything drawn outside a prBoundary is refused."""
    indexes = [index for index in (layer_index(layout, name) for name in BOUNDARY_LAYERS) if index is not None]
    drawn = [(name_of(layout, index), shape.polygon) for index in indexes
             for shape in top.shapes(index).each() if shape.polygon is not None]
    if not drawn:
        box = top.bbox()
        if box.empty():
            raise LefError(f"cell {top.name} is empty")
        return box

    listed = "; ".join(describe(layout, layer, polygon) for layer, polygon in drawn)
    if len(drawn) > 1:
        raise LefError(f"cell {top.name} has {len(drawn)} prBoundary shapes, and its SIZE needs one: {listed}")
    if not drawn[0][1].is_box():
        raise LefError(f"the prBoundary of cell {top.name} is no rectangle: {listed}")

    box = drawn[0][1].bbox()
    inside = db.Region(box)
    outside = []
    for index in layout.layer_indexes():
        if index in indexes:
            continue
        # labels are points; a Region keeps them as empty polygons, which would all count
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SAll - db.Shapes.STexts
        beyond = db.Region(shapes) - inside
        if not beyond.is_empty():
            outside.append(describe(layout, name_of(layout, index), db.Polygon(beyond.bbox())))
    if outside:
        raise LefError(f"cell {top.name} has shapes outside its {listed}: {'; '.join(sorted(outside))}")
    return box


def labelled_pins(layout, top):
    """Pin shapes of the top cell by the net of the labels on them, and labels on no pin shape.

    Only the top cell's own shapes count: the kit's PCells draw pin shapes of their own inside
    the devices, and those are not ports of the block.
    """
    shapes, loose = {}, {}
    for layer in LAYERS:
        pins, texts = layer_index(layout, f"{layer}.pin"), layer_index(layout, f"{layer}.text")
        if texts is None:
            continue
        polygons = []
        if pins is not None:
            polygons = [shape.polygon for shape in top.shapes(pins).each() if shape.polygon is not None]
        owners = {}
        for shape in top.shapes(texts).each():
            if not shape.is_text():
                continue
            net = shape.text.string
            point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            under = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not under:
                loose.setdefault(net, []).append(f"{layer} ({point.x * layout.dbu:g}, "
                                                 f"{point.y * layout.dbu:g})")
            for index in under:
                owners.setdefault(index, set()).add(net)
        for index, nets in sorted(owners.items()):
            if len(nets) > 1:
                raise LefError(f"the pin shape {describe(layout, layer, polygons[index])} carries the "
                               f"labels of {', '.join(sorted(nets))}")
            shapes.setdefault(nets.pop(), []).append((layer, polygons[index]))
    for found in shapes.values():
        found.sort(key=lambda shape: (LAYERS.index(shape[0]), order(shape[1])))
    return shapes, loose


def obstruction(layout, top, layer, pins, whole):
    """Polygons that cover the layer's metal, hierarchy flattened, or the box whole where the layer
    has metal, and leave its pin shapes open."""
    metal = db.Region()
    for purpose in METAL_PURPOSES:
        index = layer_index(layout, f"{layer}.{purpose}")
        if index is not None:
            metal.insert(db.Region(top.begin_shapes_rec(index)))
    metal.merge()
    if metal.is_empty():
        return []
    cover = metal if whole is None else db.Region(whole)
    return list((cover - pins).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())


# writing

def um(value, dbu, what):
    """A coordinate in database units as um with three decimals, refused off the kit's grid."""
    nanometres = round(value * dbu * 1000)
    if nanometres % round(grid() * 1000):
        raise LefError(f"{what} has a coordinate {nanometres / 1000:g} um off the {grid():g} um grid")
    sign = "-" if nanometres < 0 else ""
    return f"{sign}{abs(nanometres) // 1000}.{abs(nanometres) % 1000:03d}"


def geometry(layout, layer, polygon, indent, what):
    if polygon.is_box():
        box = polygon.bbox()
        numbers = " ".join(um(value, layout.dbu, what)
                           for value in (box.left, box.bottom, box.right, box.top))
        return f"{indent}RECT {numbers} ;"
    points = " ".join(f"{um(point.x, layout.dbu, what)} {um(point.y, layout.dbu, what)}"
                      for point in polygon.each_point_hull())
    return f"{indent}POLYGON {points} ;"


def order(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, [(p.x, p.y) for p in polygon.each_point_hull()])


def abstract(layout, top, pins):
    cell = top.name
    box = outline(layout, top)
    dbu = layout.dbu

    # The LEF keeps the GDS coordinates. ORIGIN moves the box's lower left corner to the
    # placement point, and FOREIGN gives where that corner lies in the GDS.
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {um(-box.left, dbu, 'ORIGIN')} {um(-box.bottom, dbu, 'ORIGIN')} ;",
             f"  FOREIGN {cell} {um(box.left, dbu, 'FOREIGN')} {um(box.bottom, dbu, 'FOREIGN')} ;",
             f"  SIZE {um(box.width(), dbu, 'SIZE')} BY {um(box.height(), dbu, 'SIZE')} ;",
             "  SYMMETRY X Y ;"]

    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        for port in pin.ports:
            lines.append("    PORT")
            for layer in LAYERS:
                polygons = sorted((polygon for on, polygon in port if on == layer), key=order)
                if polygons:
                    lines.append(f"      LAYER {layer} ;")
                    lines += [geometry(layout, layer, polygon, "        ", f"pin {pin.name} on {layer}")
                              for polygon in polygons]
            lines.append("    END")
        lines.append(f"  END {pin.name}")

    # Below the lowest pin layer the whole box is obstructed. Those layers hold the devices' own
    # straps, and a wire threaded through their gaps would couple unequally into the matched
    # pairs. From the pin layers up the obstruction is the exact metal, so the inner pins stay
    # open to the router from above.
    lowest = min(LAYERS.index(layer) for pin in pins for layer, _ in pin.shapes)
    covered = []
    for layer in LAYERS:
        own = db.Region([polygon for pin in pins for on, polygon in pin.shapes if on == layer])
        whole = box if LAYERS.index(layer) < lowest else None
        polygons = sorted(obstruction(layout, top, layer, own, whole), key=order)
        if polygons:
            covered.append(f"    LAYER {layer} ;")
            covered += [geometry(layout, layer, polygon, "      ", f"the {layer} obstruction")
                        for polygon in polygons]
    if covered:
        lines += ["  OBS", *covered, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, cell, out, netlist, power=(), ground=(), single=()):
    """Write the LEF of cell to out; returns its text. A supply drawn as several pin shapes
    becomes one PIN with a PORT for each, and a port named in single must be one pin shape."""
    layout, top = load(gds, cell)
    ports = read_ports(netlist, cell)
    shapes, loose = labelled_pins(layout, top)
    if not shapes:
        raise LefError(f"cell {cell} of {gds} has no pins: no .text label of its own lies on a "
                       f".pin shape")

    names = [name for name, _ in ports]
    supplies = {net: "POWER" for net in power} | {net: "GROUND" for net in ground}
    for net in supplies:
        if net not in names:
            raise LefError(f"supply {net} is not a port of .subckt {cell} in {netlist}")
    for net in single:
        kind = "supply" if net in supplies else "port"
        if net not in names:
            raise LefError(f"{kind} {net} is not a port of .subckt {cell} in {netlist}")
        found = shapes.get(net, [])
        if len(found) != 1:
            listed = "; ".join(describe(layout, layer, polygon) for layer, polygon in found) or "none"
            raise LefError(f"{kind} {net} must be exactly one pin shape (--single), so that every user "
                           f"feeds the block at the same point; found {len(found)}: {listed}")

    unpinned = [name for name in names if name not in shapes]
    if unpinned:
        hints = [f"{net} labelled at {', '.join(loose[net])} on no pin shape"
                 for net in unpinned if net in loose]
        hint = f" ({'; '.join(hints)})" if hints else ""
        raise LefError(f"ports {', '.join(unpinned)} of .subckt {cell} have no pin in cell {cell} "
                       f"of {gds}{hint}")
    strangers = sorted(net for net in shapes if net not in names)
    if strangers:
        raise LefError(f"pins {', '.join(strangers)} of cell {cell} are not ports of .subckt {cell} "
                       f"in {netlist}")

    pins = []
    for name, direction in ports:
        found = shapes[name]
        separate = name in supplies and name not in single
        pins.append(Pin(name, direction, supplies.get(name, "SIGNAL"),
                        [[shape] for shape in found] if separate else [found]))
    text = abstract(layout, top, pins)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m rhomatch.lef",
                                     description="Write the LEF abstract of a cell from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--netlist", required=True, help="SPICE netlist with .subckt CELL")
    parser.add_argument("--power", action="append", default=[], help="a power net (repeatable)")
    parser.add_argument("--ground", action="append", default=[], help="a ground net (repeatable)")
    parser.add_argument("--single", action="append", default=[], metavar="NET",
                        help="a port that the block must be fed at exactly one point, such as a star "
                             "point: refuse it unless it is one pin shape (repeatable). Without it a "
                             "supply of several pin shapes gets a PORT for each.")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.gds, arguments.cell, arguments.out, arguments.netlist, arguments.power,
              arguments.ground, arguments.single)
    except (LefError, KitError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
