"""Access to the IHP SG13G2 kit: PCell library, layer names and rule values."""

import json
import math
import numbers
import os
import re
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


class CellError(RuntimeError):
    """A cell script that can't draw its cell. KLayout exits 0 on SystemExit, so scripts raise this."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"kit {KIT_NAME} not found under {root}")
    return path


def klayout_dir():
    return kit_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layer_table():
    """Map 'Layer.purpose' names to (layer, datatype), read from the kit's .lyp file."""
    text = (klayout_dir() / "tech" / f"{TECHNOLOGY}.lyp").read_text()
    table = {}
    for match in re.finditer(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        table.setdefault(match.group(1).strip(), (int(match.group(2)), int(match.group(3))))
    if not table:
        raise KitError("no layers read from the kit's layer properties")
    return table


def layer_number(name):
    """(layer, datatype) of 'Metal1' (drawing) or 'Metal1.pin'."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layer_table()[key]
    except KeyError:
        raise KitError(f"the kit has no layer {key}") from None


@lru_cache(maxsize=None)
def layer_names():
    """Map (layer, datatype) to the name that layer_number takes, 'Metal1' or 'Metal1.pin'."""
    names = {}
    for key, number in layer_table().items():
        names.setdefault(number, key.removesuffix(".drawing"))
    return names


def model_text(name):
    """Text of one of the kit's ngspice model files, such as 'cornerRES.lib'."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / name
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"the kit's model file {path} is missing") from None


@lru_cache(maxsize=None)
def tech_params():
    path = klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name):
    """A rule value in um from the kit's technology parameters, such as 'Mn_b'."""
    try:
        return float(tech_params()[name])
    except KeyError:
        raise KitError(f"the kit has no rule {name}") from None


# SI prefixes that the kit's length parameters carry, as powers of ten of a metre in um
LENGTH_PREFIXES = {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


def parse_length(text):
    """A kit length such as '0.50u' or '1m' (metres with an SI prefix) in um."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)\s*([pnum]?)\s*", str(text))
    if not match:
        raise KitError(f"{text!r} is not a length in the kit's form, such as '0.50u'")
    return float(match.group(1)) * LENGTH_PREFIXES[match.group(2)]


def length_param(name):
    """A PCell length limit in um from the kit's technology parameters, such as 'rppd_minL'."""
    try:
        text = tech_params()[name]
    except KeyError:
        raise KitError(f"the kit has no parameter {name}") from None
    try:
        return parse_length(text)
    except KitError as error:
        raise KitError(f"the kit's {name}: {error}") from None


def check_finite(error, **values):
    """Refuse, with the error class given, any size or place that is not a finite number.

    Values are checked in the order given, and the message names the first bad one.
    """
    for name, value in values.items():
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value)):
            raise error(f"{name} must be a finite number of um, got {value!r}")


def number(value):
    """A length in um as text, to the nm and without trailing zeros (1000.005, not 1000)."""
    text = f"{round(value, 6):.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def on_grid(value):
    return abs(round(value / grid()) * grid() - value) < 1e-9


def nearest_on_grid(value):
    """The grid values just below and just above value, in um."""
    steps = value / grid()
    return (round(math.floor(round(steps, 6)) * grid(), 6), round(math.ceil(round(steps, 6)) * grid(), 6))


def check_grid(error, bounds=None, **values):
    """Refuse, with the error class given, any size or place off the kit's grid, naming the nearest
    values on it. A size snapped in silence would change the device or the spacing asked for, and a
    place off the grid puts every shape of what is placed there off it.

    A value within floating-point rounding of a grid value is on the grid. Callers check a size
    against its least and largest values first, and bounds ({name: (least, most)}, either may be
    None) keeps the grid values named within those that are not themselves on the grid.
    """
    for name, value in values.items():
        if on_grid(value):
            continue
        least, most = (bounds or {}).get(name, (None, None))
        named = [near for near in nearest_on_grid(value)
                 if (least is None or near >= least - 1e-9) and (most is None or near <= most + 1e-9)]
        if len(named) == 2:
            words = f"the nearest values on it are {number(named[0])} um and {number(named[1])} um"
        elif named:
            words = f"the nearest value on it that the kit takes is {number(named[0])} um"
        else:
            words = "no value on it lies within the kit's limits there"
        raise error(f"{name} {value!r} um is off the {number(grid())} um grid; {words}")


# least areas of the metals, as the kit's rules name them; the kit gives none for the top metals
LEAST_AREA_RULES = {"Metal1": "M1_d", "Metal2": "Mn_d", "Metal3": "Mn_d", "Metal4": "Mn_d",
                    "Metal5": "Mn_d"}


def least_area(layer):
    """Least area in um2 of a metal shape on layer, or 0 where the kit has no such rule."""
    name = LEAST_AREA_RULES.get(layer)
    return rule(name) if name else 0.0


def grid():
    return rule("grid")


def snap(value):
    step = grid()
    return round(round(value / step) * step, 6)


def um(value):
    """A length in um as the string form that the kit's PCells take."""
    return f"{snap(value):g}u"


class Kit:
    """A layout in the sg13g2 technology with the SG13_dev PCells loaded."""

    def __init__(self, top_name):
        import klayout.db as db

        self.db = db
        self.layout = db.Layout()
        self.layout.technology_name = TECHNOLOGY
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.library = db.Library.library_by_name(PCELL_LIBRARY, TECHNOLOGY)
        if self.library is None:
            raise KitError(
                f"PCell library {PCELL_LIBRARY} is not loaded; run under klayout -zz -r "
                f"with KLAYOUT_PATH={klayout_dir()}")
        self._variants = {}

    def layer(self, name):
        number, datatype = layer_number(name)
        return self.layout.layer(number, datatype)

    def pcell(self, name, **params):
        """A PCell variant of the kit. Lengths go in as strings ('2u'); counts stay integers."""
        values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
        key = (name, tuple(sorted(values.items())))
        if key not in self._variants:
            declaration = self.library.layout().pcell_declaration(name)
            if declaration is None:
                raise KitError(f"{PCELL_LIBRARY} has no PCell {name}")
            known = {p.name for p in declaration.get_parameters()}
            unknown = set(values) - known
            if unknown:
                raise KitError(f"PCell {name} has no parameter {', '.join(sorted(unknown))}")
            cell_index = self.layout.add_pcell_variant(self.library, declaration.id(), values)
            self._variants[key] = self.layout.cell(cell_index)
        return self._variants[key]

    def cell(self, name):
        """A new empty cell of the layout, for a block built from sub-cells; place it with place()."""
        if self.layout.has_cell(name):
            raise KitError(f"the layout has a cell {name} already")
        return self.layout.create_cell(name)

    def place(self, cell, x, y, parent=None):
        """Place cell with its origin at (x, y) um, unrotated, into parent (the top cell by default).
        A place off the grid is refused, naming the grid values either side."""
        check_finite(KitError, x=x, y=y)
        check_grid(KitError, x=x, y=y)
        x, y = snap(x), snap(y)
        parent = parent or self.top
        trans = self.db.DCplxTrans(1.0, 0, False, x, y)
        return parent.insert(self.db.DCellInstArray(cell.cell_index(), trans))

    def layer_name(self, index):
        """Name of a layer of the layout, as layer() takes it."""
        info = self.layout.get_info(index)
        try:
            return layer_names()[(info.layer, info.datatype)]
        except KeyError:
            raise KitError(f"layer {info.layer}/{info.datatype} is not one of the kit's") from None

    def boundary(self, cell):
        """Box in um that a cell's parts and shapes need to themselves; cells placed with their
        boundaries touching keep the kit's spaces between them."""
        # spacing reads its rules from this module
        from .spacing import cell_boundary

        return cell_boundary(self, cell)

    def draw_boundary(self, cell=None):
        """Draw the cell's boundary (the top cell's by default) on prBoundary, in place of any
        drawn there before, and return it in um. rhomatch.lef takes a block's SIZE from it."""
        cell = cell or self.top
        layer = self.layer("prBoundary")
        cell.shapes(layer).clear()
        box = self.boundary(cell)
        if box.empty():
            raise KitError(f"cell {cell.name} is empty and has no boundary")

        # the halves are on the grid already; rounding outwards keeps every shape inside
        outward = self.db.DBox(nearest_on_grid(box.left)[0], nearest_on_grid(box.bottom)[0],
                               nearest_on_grid(box.right)[1], nearest_on_grid(box.top)[1])
        cell.shapes(layer).insert(outward)
        return outward

    def shapes_of(self, cell, name):
        """Region of a layer in a cell, hierarchy flattened, in database units (1 nm); multiply
        by layout.dbu for um."""
        region = self.db.Region(cell.begin_shapes_rec(self.layer(name)))
        return region

    def box(self, name, left, bottom, right, top, cell=None):
        cell = cell or self.top
        return cell.shapes(self.layer(name)).insert(
            self.db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, name, text, x, y, cell=None):
        cell = cell or self.top
        return cell.shapes(self.layer(name)).insert(
            self.db.DText(text, self.db.DTrans(snap(x), snap(y))))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = self.db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
