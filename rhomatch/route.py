"""Straps, via stacks and pins, and the drawing that rows and rings keep of what they drew."""

import math

from . import spacing
from .kit import KitError, grid, layer_number, least_area, snap

METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class RouteError(ValueError):
    pass


def strap(kit, layer, start, end, width, cell=None):
    """A straight horizontal or vertical strap from start to end, centred on the line."""
    (x1, y1), (x2, y2) = start, end
    half = width / 2
    if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
        raise RouteError(f"strap on {layer} from {start} to {end} is not straight")
    shape = kit.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half,
                    max(y1, y2) + half, cell)
    return shape.dbbox()


def path(kit, layer, points, width, cell=None):
    """A Manhattan path of straps through the given points."""
    drawn = kit.db.DBox()
    for start, end in zip(points, points[1:]):
        drawn += strap(kit, layer, start, end, width, cell)
    return drawn


def via(kit, bottom, top, x, y, columns=2, rows=2, cell=None):
    """The kit's via_stack PCell centred at (x, y), and the box it covers.

    A stack of few cuts leaves its middle metals smaller than their least area (one cut from
    Metal1 to Metal3 leaves 0.058 um2 of Metal2 against Mn.d's 0.144 um2), so each middle metal
    short of its area gets a pad that is longer along the stack's longer side.
    """
    instance, pads = _stack(kit, bottom, top, x, y, columns, rows, cell)
    drawn = instance.dbbox()
    for _, box in pads:
        drawn += box
    return drawn


def _stack(kit, bottom, top, x, y, columns, rows, cell):
    """The via_stack instance of via() and its pads as (layer, DBox)."""
    for layer in (bottom, top):
        if layer not in METALS:
            raise RouteError(f"no via stack to {layer!r}; the stacks join {', '.join(METALS)}")
    if METALS.index(bottom) >= METALS.index(top):
        raise RouteError(f"via from {bottom} to {top} goes the wrong way; ask for {top} to {bottom} "
                         f"as bottom={top!r}, top={bottom!r}")
    stack = kit.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    x, y = snap(x), snap(y)
    instance = kit.place(stack, x, y, cell)
    pads = []
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        least = least_area(layer)
        metal = kit.shapes_of(stack, layer).merged()
        if least <= 0 or metal.area() * kit.layout.dbu ** 2 >= least - 1e-9:
            continue
        box = metal.bbox()
        width, height = box.width() * kit.layout.dbu, box.height() * kit.layout.dbu
        if width >= height:
            width = max(width, _up(least / height))
        else:
            height = max(height, _up(least / width))
        centre_x = x + box.center().x * kit.layout.dbu
        centre_y = y + box.center().y * kit.layout.dbu
        pad = kit.box(layer, centre_x - width / 2, centre_y - height / 2, centre_x + width / 2,
                      centre_y + height / 2, cell)
        pads.append((layer, pad.dbbox()))
    return instance, pads


def _up(value):
    """value rounded up to an even number of grid steps, so a centred pad stays on the grid."""
    step = 2 * grid()
    return round(math.ceil(round(value / step, 6)) * step, 6)


def pin(kit, layer, net, left, bottom, right, top, cell=None):
    """Metal, its pin shape and a text label for a port."""
    drawn = kit.box(layer, left, bottom, right, top, cell).dbbox()
    kit.box(f"{layer}.pin", left, bottom, right, top, cell)
    kit.label(f"{layer}.text", net, (left + right) / 2, (bottom + top) / 2, cell)
    return drawn


def lift_pins(kit, instance):
    """Draw every pin of an instance's cell again in the cell that holds the instance, so that
    the ports of a block of sub-cells are labelled in its own top cell. Returns the nets lifted,
    in the order found."""
    cell = instance.parent_cell
    child = kit.layout.cell(instance.cell_index)
    trans = instance.dcplx_trans
    lifted = []
    for layer in METALS:
        try:
            texts, pins = kit.layer(f"{layer}.text"), kit.layer(f"{layer}.pin")
        except KitError:
            continue
        boxes = [shape.dbbox() for shape in child.shapes(pins).each() if shape.is_box()]
        for shape in child.shapes(texts).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp.to_p()
            found = [box for box in boxes if box.contains(point)]
            if not found:
                raise RouteError(f"the label {shape.dtext.string} on {layer} of {child.name} has no pin "
                                 f"shape under it")
            box = trans * found[0]
            pin(kit, layer, shape.dtext.string, box.left, box.bottom, box.right, box.top, cell)
            lifted.append(shape.dtext.string)
    return lifted


def nesting_depths(spans):
    """Track index for each (left, right) span so that no two spans on one layer cross.

    A span that holds another goes one track further out. Spans that overlap without one
    holding the other can't share a layer and are refused.
    """
    depths = {}
    for span in sorted(spans, key=lambda s: s[1] - s[0]):
        left, right = span
        inner = [depths[s] for s in depths if left <= s[0] and s[1] <= right and s != span]
        for other in depths:
            if _cross(span, other):
                raise RouteError(f"spans {span} and {other} cross on one layer")
        depths[span] = 1 + max(inner) if inner else 0
    return [depths[span] for span in spans]


def _cross(one, other):
    return other[0] < one[0] < other[1] < one[1] or one[0] < other[0] < one[1] < other[1]


def layered_depths(spans, layers):
    """(layer, track index) for each span: the first layer of layers on which it crosses no span
    already there, narrowest spans first, then nested depths on each layer."""
    placed = {layer: [] for layer in layers}
    chosen = {}
    for span in sorted(set(spans), key=lambda s: (s[1] - s[0], s[0])):
        for layer in layers:
            if not any(_cross(span, other) for other in placed[layer]):
                placed[layer].append(span)
                chosen[span] = layer
                break
        else:
            raise RouteError(f"span {span} crosses a span on each of {', '.join(layers)}")
    depths = {}
    for layer, members in placed.items():
        depths.update(zip(members, nesting_depths(members)))
    return [(chosen[span], depths[span]) for span in spans]


def clear_of(x, spans):
    """True when a vertical strap at x passes no span."""
    return all(not (left <= x <= right) for left, right in spans)


class Drawing:
    """Shapes and instances drawn into one cell, with the box around all of them and the
    boundary that keeps the kit's spaces to any neighbour (rhomatch.spacing)."""

    def __init__(self, kit, cell=None):
        self.kit = kit
        self.cell = cell or kit.top
        self.bbox = kit.db.DBox()
        self.shapes = []        # (layer, DBox) of every box drawn
        self.instances = []

    def _add(self, layer, box):
        self.shapes.append((layer, box))
        self.bbox += box

    def place(self, pcell, x, y):
        instance = self.kit.place(pcell, x, y, self.cell)
        self.instances.append(instance)
        self.bbox += instance.dbbox()
        return instance

    def box(self, layer, left, bottom, right, top):
        self._add(layer, self.kit.box(layer, left, bottom, right, top, self.cell).dbbox())

    def strap(self, layer, start, end, width):
        self._add(layer, strap(self.kit, layer, start, end, width, self.cell))

    def path(self, layer, points, width):
        for start, end in zip(points, points[1:]):
            self.strap(layer, start, end, width)

    def via(self, bottom, top, x, y, columns=2, rows=2):
        instance, pads = _stack(self.kit, bottom, top, x, y, columns, rows, self.cell)
        self.instances.append(instance)
        self.bbox += instance.dbbox()
        for layer, box in pads:
            self._add(layer, box)

    def pin(self, layer, net, left, bottom, right, top):
        drawn = pin(self.kit, layer, net, left, bottom, right, top, self.cell)
        self._add(layer, drawn)
        self.shapes.append((f"{layer}.pin", drawn))

    def extents(self):
        """{layer: DBox} of what was drawn on each layer, in um."""
        found = {}
        for layer, box in self.shapes:
            found[layer] = found.get(layer, self.kit.db.DBox()) + box
        for instance in self.instances:
            for index in self.kit.layout.layer_indexes():
                box = instance.dbbox(index)
                if not box.empty():
                    name = self.kit.layer_name(index)
                    found[name] = found.get(name, self.kit.db.DBox()) + box
        return found

    def region(self, layer):
        """What was drawn on layer, as a Region in database units."""
        db, dbu = self.kit.db, self.kit.layout.dbu
        region = db.Region()
        for name, box in self.shapes:
            if name == layer:
                region.insert(box.to_itype(dbu))
        index = self.kit.layout.find_layer(*layer_number(layer))
        if index is not None:
            for instance in self.instances:
                region += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
        return region

    @property
    def boundary(self):
        """Box in um around what was drawn, each layer grown by its half space to a neighbour."""
        extents = self.extents()
        regions = {layer: self.region(layer) for layer in spacing.WIDE if layer in extents}
        return spacing.boundary(self.kit, extents, regions)
