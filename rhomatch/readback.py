"""MOS units read back from a built GDS, grouped by the rows of a cell's matching intent."""

import math
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .kit import KitError, layer_number, snap

MOS_DEVICES = ("nmos", "pmos")


class ReadbackError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """One MOS unit as drawn: sizes in um, position in database units of the top cell."""
    cell: str
    device: str
    w: float             # finger width times fingers
    l: float
    fingers: int
    rotation: float      # degrees, counter-clockwise
    mirror: bool         # mirrored at the x axis before the rotation
    centre: tuple        # Activ box centre (x, y), exact: an int, or a Fraction at half a unit
    bottom: int          # Activ box bottom

    @property
    def size(self):
        return (self.w, self.l, self.fingers)

    @property
    def orientation(self):
        return (self.rotation, self.mirror)


@dataclass(frozen=True)
class Row:
    device: str
    bottom: int
    units: list          # sorted by x


@dataclass
class Array:
    """An intent array read back: each unit with the group that the pattern gives it."""
    name: str
    device: str
    pattern: list
    dummy: str
    units: list          # (group, Unit), left to right
    centroids: dict = field(default_factory=dict)   # group -> (x, y) Fractions, dummies left out

    def groups(self):
        return sorted({group for group, _ in self.units if group != self.dummy})


def _exact(value):
    """A whole number stays an int; half a database unit stays exact."""
    value = Fraction(value)
    return int(value) if value.denominator == 1 else value


def _load(gds):
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise ReadbackError(f"GDS file {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ReadbackError(f"GDS file {gds} can't be read: {error}") from None
    return layout


def _top(layout, gds, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise ReadbackError(f"GDS file {gds} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise ReadbackError(f"GDS file {gds} needs exactly one top cell, has {found}")
    return tops[0]


def _region(layout, cell, name):
    import klayout.db as db

    try:
        number = layer_number(name)
    except KitError as error:
        raise ReadbackError(f"layer {name} can't be looked up: {error}") from None
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _unit_cell(layout, cell):
    """(device, Activ box, finger width, L, fingers) of a MOS unit cell, or None if it is not one.

    A MOS unit has GatPoly over its Activ, and every piece of GatPoly over the Activ spans
    the Activ's full height. Taps have no GatPoly, resistors and via stacks no Activ.
    """
    activ = _region(layout, cell, "Activ")
    if activ.is_empty():
        return None
    box = activ.bbox()
    gates = (_region(layout, cell, "GatPoly") & activ).merged()
    if gates.is_empty():
        return None
    stripes = [polygon.bbox() for polygon in gates.each()]
    if not all(gate.bottom == box.bottom and gate.top == box.top for gate in stripes):
        return None
    if activ.count() != 1 or not activ.is_box():
        raise ReadbackError(f"unit cell {cell.name}: its Activ is not one box")
    if any(not gate.is_box() for gate in gates.each()):
        raise ReadbackError(f"unit cell {cell.name}: a gate stripe over the Activ is not a box")
    lengths = {stripe.width() for stripe in stripes}
    if len(lengths) != 1:
        raise ReadbackError(f"unit cell {cell.name}: its gate stripes differ in length {sorted(lengths)}")
    device = "nmos" if _region(layout, cell, "pSD").is_empty() else "pmos"
    return device, box, box.height(), lengths.pop(), len(stripes)


def read_units(gds, top=None):
    """The MOS units placed in the top cell (or the cell named top), in file order."""
    layout = _load(gds)
    cell = _top(layout, gds, top)
    dbu = layout.dbu
    kinds = {}
    units = []
    for instance in cell.each_inst():
        index = instance.cell_index
        if index not in kinds:
            kinds[index] = _unit_cell(layout, layout.cell(index))
        kind = kinds[index]
        if kind is None:
            continue
        device, box, finger_w, length, fingers = kind
        # one transformation per element, should an instance be an array
        for trans in instance.cell_inst.each_cplx_trans():
            if abs(trans.mag - 1) > 1e-9:
                raise ReadbackError(f"{cell.name}: unit {instance.cell.name} is placed magnified {trans.mag}")
            placed = box.transformed(trans)
            rotation = round(trans.angle, 6) % 360
            if rotation.is_integer():
                rotation = int(rotation)
            units.append(Unit(
                cell=instance.cell.name, device=device,
                w=snap(finger_w * dbu * fingers), l=snap(length * dbu), fingers=fingers,
                rotation=rotation,
                mirror=trans.is_mirror(),
                centre=(_exact(Fraction(placed.left + placed.right, 2)),
                        _exact(Fraction(placed.bottom + placed.top, 2))),
                bottom=placed.bottom))
    if not units:
        raise ReadbackError(f"GDS file {gds}: cell {cell.name} places no MOS unit")
    return units


def rows(units):
    """Units of one device whose Activ bottoms are equal, each row sorted by x, rows by (device, y)."""
    grouped = {}
    for unit in units:
        grouped.setdefault((unit.device, unit.bottom), []).append(unit)
    return [Row(device, bottom, sorted(members, key=lambda unit: unit.centre[0]))
            for (device, bottom), members in sorted(grouped.items())]


def read_intent(path):
    """A cell's matching intent (cells/CELL.toml), with its arrays checked for form."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReadbackError(f"intent file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ReadbackError(f"intent file {path} can't be read: {error}") from None
    if not isinstance(data.get("cell"), str):
        raise ReadbackError(f"intent file {path} names no cell")
    arrays = data.get("array")
    if not arrays:
        raise ReadbackError(f"intent file {path} has no [[array]]")
    if not isinstance(arrays, list) or not all(isinstance(array, dict) for array in arrays):
        raise ReadbackError(f"intent file {path}: array must be a list of [[array]] tables")
    for number, array in enumerate(arrays, 1):
        name = array.get("name")
        label = f"array {name!r}" if isinstance(name, str) else f"array number {number}"
        if not isinstance(name, str) or not name:
            raise ReadbackError(f"intent file {path}: {label} has no name")
        if not isinstance(array.get("device"), str):
            raise ReadbackError(f"intent file {path}: {label} has no device")
        pattern = array.get("pattern")
        if not isinstance(pattern, list) or not pattern or \
                not all(isinstance(letter, str) and letter for letter in pattern):
            raise ReadbackError(f"intent file {path}: {label} needs a pattern of group letters")
        if not isinstance(array.get("dummy", "D"), str):
            raise ReadbackError(f"intent file {path}: {label} has a dummy that is not a letter")
    return data


def read_arrays(gds, intent):
    """Each nmos/pmos array of the intent, on the one row of its device and length."""
    if not isinstance(intent, dict):
        intent = read_intent(intent)
    arrays = [array for array in intent["array"] if array["device"] in MOS_DEVICES]
    if not arrays:
        raise ReadbackError(f"intent of {intent['cell']} has no nmos or pmos array")
    found = rows(read_units(gds, intent["cell"]))
    taken = {}
    result = []
    for array in arrays:
        pattern = array["pattern"]
        fits = [row for row in found if row.device == array["device"] and len(row.units) == len(pattern)]
        if len(fits) != 1:
            sizes = sorted(len(row.units) for row in found if row.device == array["device"])
            raise ReadbackError(
                f"{intent['cell']}: array {array['name']} needs one {array['device']} row of "
                f"{len(pattern)} units, found {len(fits)} (its rows have {sizes} units)")
        row = fits[0]
        if row.bottom in taken.get(row.device, {}):
            raise ReadbackError(f"{intent['cell']}: arrays {taken[row.device][row.bottom]} and "
                                f"{array['name']} fall on the same row")
        taken.setdefault(row.device, {})[row.bottom] = array["name"]
        read = Array(array["name"], array["device"], list(pattern), array.get("dummy", "D"),
                     list(zip(pattern, row.units)))
        for group in read.groups():
            centres = [unit.centre for name, unit in read.units if name == group]
            read.centroids[group] = (Fraction(sum(x for x, _ in centres), len(centres)),
                                     Fraction(sum(y for _, y in centres), len(centres)))
        if not read.centroids:
            raise ReadbackError(f"{intent['cell']}: array {array['name']} has only dummies")
        result.append(read)
    return result


def _spread_squared(array):
    points = list(array.centroids.values())
    if not points:
        raise ReadbackError(f"array {array.name} has no group centroid")
    return max((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2 for a in points for b in points)


def centroid_spread(array):
    """Largest distance in database units between two group centroids of an array."""
    return math.sqrt(_spread_squared(array))


def check_array(array, tolerance=1):
    """Raise unless the array's units have one size and the plain orientation, and its
    group centroids coincide within tolerance database units."""
    sizes = {unit.size for _, unit in array.units}
    if len(sizes) != 1:
        raise ReadbackError(f"array {array.name}: units differ in (W, L, fingers) {sorted(sizes)}")
    turned = [(place, unit.orientation) for place, (_, unit) in enumerate(array.units)
              if unit.orientation != (0, False)]
    if turned:
        raise ReadbackError(f"array {array.name}: units rotated or mirrored (place, (degrees, mirror)) "
                            f"{turned}")
    # compared squared, so that the test stays exact
    square = _spread_squared(array)
    if square > tolerance ** 2:
        centroids = {group: (float(x), float(y)) for group, (x, y) in array.centroids.items()}
        raise ReadbackError(f"array {array.name}: group centroids differ by {math.sqrt(square):.3f} dbu, "
                            f"more than {tolerance}: {centroids}")
