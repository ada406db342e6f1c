"""Straps, via stacks and pins."""

from .kit import snap

METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def strap(kit, layer, start, end, width, cell=None):
    """A straight horizontal or vertical strap from start to end, centred on the line."""
    (x1, y1), (x2, y2) = start, end
    half = width / 2
    if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
        raise ValueError(f"strap on {layer} from {start} to {end} is not straight")
    kit.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half,
            cell)


def path(kit, layer, points, width, cell=None):
    """A Manhattan path of straps through the given points."""
    for start, end in zip(points, points[1:]):
        strap(kit, layer, start, end, width, cell)


def via(kit, bottom, top, x, y, columns=2, rows=2, cell=None):
    """The kit's via_stack PCell centred at (x, y)."""
    if METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"via from {bottom} to {top} goes the wrong way")
    stack = kit.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    return kit.place(stack, snap(x), snap(y), cell)


def pin(kit, layer, net, left, bottom, right, top, cell=None):
    """Metal, its pin shape and a text label for a port, in the top cell."""
    kit.box(layer, left, bottom, right, top, cell)
    kit.box(f"{layer}.pin", left, bottom, right, top, cell)
    kit.label(f"{layer}.text", net, (left + right) / 2, (bottom + top) / 2, cell)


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
            crossing = other[0] < left < other[1] < right or left < other[0] < right < other[1]
            if crossing:
                raise ValueError(f"spans {span} and {other} cross on one layer")
        depths[span] = 1 + max(inner) if inner else 0
    return [depths[span] for span in spans]


def clear_of(x, spans):
    """True when a vertical strap at x passes no span."""
    return all(not (left <= x <= right) for left, right in spans)
