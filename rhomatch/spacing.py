"""Half spaces that every part keeps inside its boundary, from the kit's rules."""

import math

from .kit import grid, rule

# each layer's least space to itself, of which a part keeps half
OWN = {
    "Activ": "Act_b",
    "GatPoly": "Gat_b",
    # contacts closer than Cnt.b1 join a neighbour's array, which needs that space
    "Cont": "Cnt_b1",
    "pSD": "pSD_b",
    "SalBlock": "Sal_b",
    "EXTBlock": "EXTB_b",
    # a neighbour's NWell may be on another net
    "NWell": "NW_b1",
    "nBuLay": "NBL_c",
    "Metal1": "M1_b",
    "Metal2": "Mn_b",
    "Metal3": "Mn_b",
    "Metal4": "Mn_b",
    "Metal5": "Mn_b",
    # vias closer than the array space join a neighbour's array
    "Via1": "V1_b1",
    "Via2": "Vn_b1",
    "Via3": "Vn_b1",
    "Via4": "Vn_b1",
    "TopVia1": "TV1_b",
    "TopMetal1": "TM1_b",
    "TopVia2": "TV2_b",
    "TopMetal2": "TM2_b",
    "MIM": "Mim_b",
}

# least spaces between two layers: the first layer keeps what the second one's half leaves
BETWEEN = [
    ("GatPoly", "Activ", "Gat_d"),
    ("Cont", "Activ", "Cnt_e"),
    ("Cont", "GatPoly", "Cnt_f"),
    ("Cont", "pSD", "Cnt_g1"),
    ("pSD", "Activ", "pSD_d"),
    ("pSD", "Activ", "pSD_d1"),
    # an NFET gate can lie on the edge of its active area, so it has Activ's half only
    ("pSD", "Activ", "pSD_j"),
    ("SalBlock", "Activ", "Sal_d"),
    ("SalBlock", "GatPoly", "Sal_d"),
    ("SalBlock", "Cont", "Sal_e"),
    ("EXTBlock", "pSD", "EXTB_c"),
    ("NWell", "Activ", "NW_d"),
    ("NWell", "Activ", "NW_f"),
    ("nBuLay", "NWell", "NBL_d"),
    ("nBuLay", "Activ", "NBL_e"),
    ("nBuLay", "Activ", "NBL_f"),
    ("MIM", "TopMetal1", "Mim_e"),
]

# lines wider than the first rule keep the second from any line of their layer
WIDE = {
    "Metal1": [("M1_e_w", "M1_e"), ("M1_f_w", "M1_f")],
    "Metal2": [("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f")],
    "Metal3": [("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f")],
    "Metal4": [("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f")],
    "Metal5": [("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f")],
}


def up(value):
    """value rounded up to the grid, so that two halves never add up to less than the rule."""
    step = grid()
    return round(math.ceil(round(value / step, 6)) * step, 6)


def halves():
    """{layer: um} that a part keeps between what it draws on a layer and its boundary.

    Two parts whose boundaries touch then keep every rule of OWN and BETWEEN apart. A layer
    without a rule here keeps nothing, but stays inside the boundary.
    """
    half = {layer: up(rule(name) / 2) for layer, name in OWN.items()}
    for layer, other, name in BETWEEN:
        half[layer] = max(half[layer], up(rule(name) - half[other]))
    return half


def wide_halves():
    """{layer: [(width, um)]}: lines wider than width keep um to the boundary.

    A wide line keeps its rule less what a narrow neighbour keeps, so two wide lines keep
    more than the rule between them.
    """
    half = halves()
    return {layer: [(rule(width), up(rule(space) - half[layer])) for width, space in pairs]
            for layer, pairs in WIDE.items()}


def wide_lines(region, width, dbu):
    """The parts of region (database units) wider than width um, as the kit's deck finds them."""
    step = round(width / 2 / dbu)
    return region.merged().sized(-step).sized(step)


def boundary(kit, extents, regions):
    """Box in um around what was drawn on every layer, each grown by its half space.

    extents holds the box of each layer by name ('Metal1', 'Metal1.pin') in um, and regions
    what was drawn on the metals with wide-line rules, in database units.
    """
    half = halves()
    dbu = kit.layout.dbu
    found = kit.db.DBox()
    for layer, box in extents.items():
        if not box.empty():
            margin = half.get(layer, 0.0)
            found += box.enlarged(margin, margin)
    for layer, pairs in wide_halves().items():
        region = regions.get(layer)
        if region is None:
            continue
        for width, margin in pairs:
            lines = wide_lines(region, width, dbu)
            if not lines.is_empty():
                found += lines.bbox().to_dtype(dbu).enlarged(margin, margin)
    return found


def cell_boundary(kit, cell):
    """Boundary of everything in cell and below it, parts and other shapes alike."""
    extents = {}
    for index in kit.layout.layer_indexes():
        box = cell.dbbox_per_layer(index)
        if not box.empty():
            name = kit.layer_name(index)
            extents[name] = extents.get(name, kit.db.DBox()) + box
    regions = {layer: kit.db.Region(cell.begin_shapes_rec(kit.layer(layer)))
               for layer in WIDE if layer in extents}
    return boundary(kit, extents, regions)
