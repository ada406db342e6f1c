"""Rows of equal MOS units from the kit's nmos and pmos PCells, with dummies and over-device tracks."""

from dataclasses import dataclass, field

from . import route
from .kit import check_finite, check_grid, grid, nearest_on_grid, number, on_grid, rule, snap, um
from .patterns import DUMMY, UnitRow, check_row

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

POLY_OVERHANG = 0.18     # the PCell's gate ends past the active area
WELL_OVERHANG = 0.31     # the PMOS PCell's NWell past the active area
# gate bar above the active area, joining the fingers
BAR_RISE = 0.14
BAR_HEIGHT = 0.40
PAD_RISE = 0.34          # active top to the centre of the gate's poly contact

TRACK_GAP = 0.30         # Metal2 to Metal2 between tracks
TRACK_WIDTH = 0.50       # widest track; narrower where the row is short
GATE_TRACK_WIDTH = 0.30
STUB = 0.21              # Metal1 from the gate contact up to the gate tracks
JUMPER = 0.30            # Metal3 from a diode's gate track to its channel track
JUMPER_INSET = 0.30
BELOW_DROP = 0.5         # row bottom to the first track under it


TERMINALS = ("g", "d", "s")


class MosError(ValueError):
    pass


def least_finger(count):
    """Least finger width on the grid that carries count source and drain tracks across it."""
    finger = snap(count * (rule("Mn_a") + TRACK_GAP))
    while snap((finger - grid()) / count - TRACK_GAP) >= rule("Mn_a") - 1e-9:
        finger = snap(finger - grid())
    return finger


def contact_head():
    """Least active width across a contact (Cnt.c either side of a Cnt.a cut). A narrower finger
    gets heads of this width at its source and drain, with its channel centred between them."""
    return snap(2 * rule("Cnt_c") + rule("Cnt_a"))


def contacted(finger):
    """True when the kit's PCell draws the source and drain contacts of a finger this wide.

    Under the contact head the PCell centres the channel on the head by an offset that it rounds
    down to the grid, and when that offset is half a grid step the head comes out one step short
    and holds no contact. So a narrower finger is contacted only an even number of grid steps
    under the head (0.15, 0.16 and 0.17 um are, 0.155 and 0.225 um are not).
    """
    if finger >= contact_head() - 1e-9:
        return True
    return round((contact_head() - finger) / grid()) % 2 == 0


def nearest_contacted(finger):
    """The finger widths on the grid, at least Act.a and contacted, nearest below and above finger.
    Below is None when there is none."""
    step = grid()
    least = rule("Act_a")
    below, above = nearest_on_grid(finger)
    if below == above:
        below, above = snap(finger - step), snap(finger + step)
    while below >= least - 1e-9 and not contacted(below):
        below = snap(below - step)
    while not contacted(above):
        above = snap(above + step)
    return (below if below >= least - 1e-9 else None), above


def _fingers(count):
    return f"{count} finger" + ("" if count == 1 else "s")


def least_gap(device, implant=None):
    """Least active-to-active gap between units of a row of device.

    The gate bars need Act.b and 0.4 um on every device. A pmos unit also carries its own pSD,
    implant um past the active area (pSD.c, as the kit's PCell draws it, when not given), and
    the pSD of two neighbours must keep pSD.b apart.
    """
    if device not in DEVICES:
        raise MosError(f"no MOS device {device!r}; the rows take {', '.join(DEVICES)}")
    least = rule("Act_b") + 0.4
    if device == "pmos":
        implant = rule("pSD_c") if implant is None else implant
        least = max(least, 2 * implant + rule("pSD_b"))
    return snap(least)


@dataclass
class MosUnit:
    index: int
    group: str
    left: float
    bottom: float
    columns: list          # x of each source/drain Metal1 column, left to right
    fingers: list          # (left, right) of each gate finger
    instance: object = field(repr=False, default=None)

    @property
    def x(self):
        return (self.fingers[0][0] + self.fingers[-1][1]) / 2

    def terminal_columns(self, terminal):
        """Sources are the even columns and drains the odd ones, as the PCell alternates them."""
        if terminal == "s":
            return self.columns[0::2]
        if terminal == "d":
            return self.columns[1::2]
        raise MosError(f"a MOS unit has no terminal {terminal!r}")


def _widths(fingers, below, above):
    """Words naming the unit widths of the finger widths below and above (below may be None)."""
    named = [f"{number(snap(value * fingers))} um" for value in (below, above) if value is not None]
    if not named:
        return f"no width near it is contacted in {_fingers(fingers)}"
    if len(named) == 1:
        return f"the nearest width that it contacts in {_fingers(fingers)} is {named[0]}"
    return f"the nearest widths that it contacts in {_fingers(fingers)} are {named[0]} and {named[1]}"


def check_unit(device, width, length, fingers):
    """Refuse a unit that the kit's PCell can't draw with every terminal connected. width is the
    unit's whole channel width, over all its fingers."""
    if device not in DEVICES:
        raise MosError(f"no MOS device {device!r}; the rows take {', '.join(DEVICES)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MosError(f"a unit needs a whole number of fingers, got {fingers!r}; give it as an int, such as 2")
    check_finite(MosError, width=width, length=length)
    finger = width / fingers
    if finger < rule("Act_a") - 1e-9:
        raise MosError(f"{number(width)} um in {_fingers(fingers)} gives {number(finger)} um a finger, under the kit's "
                       f"{number(rule('Act_a'))} um (Act.a); the least width in {_fingers(fingers)} is "
                       f"{number(snap(rule('Act_a') * fingers))} um")
    if not on_grid(finger):
        raise MosError(f"{number(width)} um in {_fingers(fingers)} gives {number(finger)} um a finger, off the "
                       f"{number(grid())} um grid, which the kit's PCell would draw off the grid or without "
                       f"contacts; {_widths(fingers, *nearest_contacted(finger))}")
    if not contacted(finger):
        raise MosError(f"{number(width)} um in {_fingers(fingers)} gives {number(finger)} um a finger, which the kit's "
                       f"PCell draws without source and drain contacts; "
                       f"{_widths(fingers, *nearest_contacted(finger))}")
    if length < rule("Gat_a") - 1e-9:
        raise MosError(f"gate length {number(length)} um is under the kit's {number(rule('Gat_a'))} um (Gat.a); "
                       f"the least length is {number(rule('Gat_a'))} um")
    check_grid(MosError, length=length)


def _open_columns(kit, unit_cell):
    """Source and drain columns of a unit that hold no contact."""
    contacts = kit.shapes_of(unit_cell, "Cont")
    columns = kit.shapes_of(unit_cell, "Metal1").merged()
    return [column for column in columns.each() if contacts.interacting(kit.db.Region(column)).is_empty()]


def _check_contacts(kit, device, unit_cell, width, length, fingers):
    """Refuse a unit whose PCell left a source or drain column without contacts, naming the
    nearest widths that the PCell contacts, as drawn by it."""
    if not _open_columns(kit, unit_cell):
        return
    finger = width / fingers
    found = []
    for direction in (-1, 1):
        value = snap(finger + direction * grid())
        while value >= rule("Act_a") - 1e-9 and value <= finger + 2 * contact_head():
            trial = kit.pcell(device, w=um(value * fingers), l=um(length), ng=fingers)
            if not _open_columns(kit, trial):
                break
            value = snap(value + direction * grid())
        else:
            value = None
        found.append(value)
    raise MosError(f"{number(width)} um in {_fingers(fingers)} gives {number(finger)} um a finger, which the kit's PCell "
                   f"draws without source and drain contacts; {_widths(fingers, *found)}")


class MosRow(UnitRow):
    """Equal MOS units side by side, one orientation, in the order of a checked sequence.

    width is a unit's whole channel width, the sum of its fingers' widths, as the kit's PCell
    takes it (4 um in 2 fingers is two fingers of 2 um). Every unit is its own PCell instance,
    so no diffusion is shared between groups. The row starts at left, or is centred on centre
    when that is given (to within half a grid step), with its active area from bottom up.
    """

    def __init__(self, kit, device, sequence, width, length, fingers, gap, left=0.0, bottom=0.0,
                 most_width=None, matched=True, centre=None, cell=None):
        if matched:
            check_row(sequence)
        elif not sequence:
            raise MosError("a row needs at least one unit")
        check_unit(device, width, length, fingers)
        places = {"gap": gap, "left": left, "bottom": bottom}
        places.update({name: value for name, value in (("most_width", most_width), ("centre", centre))
                       if value is not None})
        check_finite(MosError, **places)
        check_grid(MosError, **{name: places[name] for name in ("left", "bottom", "centre") if name in places})
        implant = None
        if kit is not None:
            unit_cell = kit.pcell(device, w=um(width), l=um(length), ng=fingers)
            active = kit.shapes_of(unit_cell, "Activ").bbox()
            if device == "pmos":
                implant = (active.left - kit.shapes_of(unit_cell, "pSD").bbox().left) * kit.layout.dbu
        least = least_gap(device, implant)
        if gap < least - 1e-9:
            reason = ("the gate bars" if device == "nmos" else
                      "the gate bars and the pSD of neighbouring units (pSD.b)")
            raise MosError(f"gap {number(gap)} um between {device} units leaves too little room for {reason}; "
                           f"the least gap is {number(least)} um")
        check_grid(MosError, gap=gap)
        if kit is not None:
            _check_contacts(kit, device, unit_cell, width, length, fingers)
        self.kit = kit
        self.device = device
        self.sequence = list(sequence)
        self.width = width
        self.length = length
        self.fingers = fingers
        dbu = kit.layout.dbu
        self.unit_width = snap(active.width() * dbu)
        self.active_height = snap(active.height() * dbu)
        span = snap(len(sequence) * (self.unit_width + gap) - gap)
        if most_width is not None and span > snap(most_width):
            raise MosError(f"{len(sequence)} units of {number(self.unit_width)} um of active area at a {number(gap)} um gap "
                           f"need {number(span)} um, wider than the {number(most_width)} um given; they fit in a "
                           f"most_width of {number(span)} um")
        metal = kit.shapes_of(unit_cell, "Metal1").merged()
        columns = sorted(shape.bbox().center().x * dbu for shape in metal.each())
        poly = kit.shapes_of(unit_cell, "GatPoly").merged()
        gates = sorted(((shape.bbox().left * dbu, shape.bbox().right * dbu) for shape in poly.each()))
        self.gate_top = poly.bbox().top * dbu
        if len(columns) != fingers + 1 or len(gates) != fingers:
            raise MosError(f"the kit's {device} PCell drew {len(columns)} columns and {len(gates)} gates "
                           f"for {fingers} fingers")
        self.pitch = snap(self.unit_width + gap)
        if centre is not None:
            left = snap(centre - (len(sequence) * self.pitch - gap) / 2)
        self.bottom = bottom
        self.top = snap(bottom + self.active_height)
        self.draw = route.Drawing(kit, cell)
        self.units = []
        for index, group in enumerate(sequence):
            x = snap(left + index * self.pitch)
            instance = self.draw.place(unit_cell, x, bottom)
            self.units.append(MosUnit(index, group, x, bottom, [snap(x + c) for c in columns],
                                      [(snap(x + a), snap(x + b)) for a, b in gates], instance))
        for unit in self.units:
            self._gate_contact(unit)
        if device == "pmos":
            self._common_well(unit_cell)

    def _common_well(self, unit_cell):
        """One NWell over the whole row. Each PCell draws its own, NW.c past its active area, and
        at a gap under twice that plus NW.b the wells of two neighbours would be refused apart."""
        dbu = self.kit.layout.dbu
        well = self.kit.shapes_of(unit_cell, "NWell").bbox()
        first, last = self.units[0].left, self.units[-1].left
        self.draw.box("NWell", first + well.left * dbu, self.bottom + well.bottom * dbu,
                      last + well.right * dbu, self.bottom + well.top * dbu)

    def _gate_contact(self, unit):
        first, last = unit.fingers[0][0], unit.fingers[-1][1]
        bar = snap(self.top + BAR_RISE)
        self.draw.box("GatPoly", first, bar, last, bar + BAR_HEIGHT)
        # Under the contact head the PCell centres a narrow channel on the head, so its gates end
        # below the bar (35 nm at 0.15 um) and are carried up to it.
        reach = snap(self.bottom + self.gate_top)
        if reach < bar:
            for left, right in unit.fingers:
                self.draw.box("GatPoly", left, reach, right, bar)
        self.draw.via("GatPoly", "Metal1", unit.x, self.pad_y, columns=2, rows=1)

    @property
    def pad_y(self):
        return snap(self.top + PAD_RISE)

    def gate_track_y(self, index):
        base = self.pad_y + 0.105 + rule("M1_b") + 0.2
        return snap(base + index * (GATE_TRACK_WIDTH + TRACK_GAP) + GATE_TRACK_WIDTH / 2)

    def tracks_top(self, gates=1):
        """Top edge of the gate tracks that wire will draw for that many gate nets."""
        return snap(self.gate_track_y(gates - 1) + GATE_TRACK_WIDTH / 2)

    @property
    def right(self):
        return self.units[-1].left + self.unit_width

    def channel_width(self, count):
        """Width of each of count source and drain tracks spread across the active area."""
        return min(TRACK_WIDTH, snap(self.active_height / count - TRACK_GAP))

    def fits(self, count):
        """True when count source and drain tracks fit across the active area."""
        return self.channel_width(count) >= rule("Mn_a")

    def wire(self, nets, rail, reach=(0.0, 0.0), below=False, jumpers=True):
        """Tracks and vias for the nets of each group: {group: {'g': net, 'd': net, 's': net}}.

        Source and drain tracks run on Metal2 across the active area, gate tracks on Metal2 above
        the gate contacts. Dummies have every terminal on the rail, with the gate tied to the
        first source column in Metal1. reach extends every track past the row's (left, right).
        A net with both a gate and a channel track (a diode) gets a Metal3 jumper at each end,
        unless jumpers is cleared because the caller joins the two tracks itself.
        With below set, the source and drain tracks run under the row instead, for a unit too
        short to carry them, and the columns reach down to them in Metal1.
        """
        groups = sorted({unit.group for unit in self.units} - {DUMMY})
        missing = [group for group in groups if group not in nets]
        if missing:
            raise MosError(f"no nets given for group {', '.join(missing)}")
        for group in groups:
            absent = [terminal for terminal in TERMINALS if terminal not in nets[group]]
            if absent:
                raise MosError(f"group {group} has no net for terminal {', '.join(absent)}; each group "
                               f"takes {{'g': net, 'd': net, 's': net}}")
            extra = sorted(set(nets[group]) - set(TERMINALS))
            if extra:
                raise MosError(f"group {group} names terminal {', '.join(extra)}, which a MOS unit "
                               f"does not have; the terminals are g, d and s")
        terminals = {DUMMY: {"g": rail, "d": rail, "s": rail}}
        terminals.update({group: nets[group] for group in groups})

        channel = []
        for group in groups + [DUMMY]:
            for terminal in ("d", "s"):
                if terminals[group][terminal] not in channel:
                    channel.append(terminals[group][terminal])
        gate = []
        for group in groups:
            if terminals[group]["g"] not in gate:
                gate.append(terminals[group]["g"])

        # source and drain tracks spread over the active height, or stacked under the row
        if below:
            step = TRACK_WIDTH + TRACK_GAP
            width = TRACK_WIDTH
            first = self.bottom - BELOW_DROP - step * len(channel)
            lowest = first + step / 2 - width / 2
            for unit in self.units:
                for x in unit.columns:
                    self.draw.box("Metal1", x - 0.08, lowest, x + 0.08, self.bottom + 0.2)
        else:
            step = self.active_height / len(channel)
            width = self.channel_width(len(channel))
            first = self.bottom
        if width < rule("Mn_a"):
            least = snap(least_finger(len(channel)) * self.fingers)
            raise MosError(f"{len(channel)} source and drain tracks do not fit over a {number(self.width)} um unit "
                           f"in {_fingers(self.fingers)}, whose active area is {number(self.active_height)} um high; "
                           f"a unit of {number(least)} um in {_fingers(self.fingers)} carries them, or they can run "
                           f"under the row (below=True)")
        x_from, x_to = snap(self.left - reach[0]), snap(self.right + reach[1])
        tracks = Tracks(x_from, x_to, width, draw=self.draw)
        for k, net in enumerate(channel):
            y = snap(first + step * (k + 0.5))
            tracks.channel[net] = y
            self.draw.strap("Metal2", (x_from, y), (x_to, y), width)
            for unit in self.units:
                for terminal in ("d", "s"):
                    if terminals[unit.group][terminal] == net:
                        for x in unit.terminal_columns(terminal):
                            self.draw.via("Metal1", "Metal2", x, y, columns=1, rows=1)

        # gate tracks above the contacts
        for k, net in enumerate(gate):
            y = self.gate_track_y(k)
            tracks.gate[net] = y
            tracks.top = snap(y + GATE_TRACK_WIDTH / 2)
            self.draw.strap("Metal2", (x_from, y), (x_to, y), GATE_TRACK_WIDTH)
        stub_top = tracks.top - GATE_TRACK_WIDTH / 2 + 0.105
        for unit in self.units:
            if unit.group == DUMMY:
                column = unit.columns[0]
                self.draw.box("Metal1", column - 0.08, self.top - 0.2, column + 0.08, self.pad_y + 0.105)
                self.draw.box("Metal1", min(column - 0.08, unit.x - 0.35), self.pad_y - 0.105,
                              max(column + 0.08, unit.x + 0.35), self.pad_y + 0.105)
                continue
            self.draw.box("Metal1", unit.x - STUB / 2, self.pad_y, unit.x + STUB / 2, stub_top)
            self.draw.via("Metal1", "Metal2", unit.x, tracks.gate[terminals[unit.group]["g"]],
                          columns=1, rows=1)

        # diode nets: gate track to channel track
        for net in gate if jumpers else []:
            if net in tracks.channel:
                low, high = tracks.channel[net], tracks.gate[net]
                for x in (x_from + JUMPER_INSET, x_to - JUMPER_INSET):
                    self.draw.strap("Metal3", (x, low), (x, high), JUMPER)
                    self.draw.via("Metal2", "Metal3", x, low, columns=1, rows=1)
                    self.draw.via("Metal2", "Metal3", x, high, columns=1, rows=1)
        return tracks


@dataclass
class Tracks:
    left: float
    right: float
    width: float
    channel: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    top: float = 0.0
    draw: object = field(default=None, repr=False)

    def y(self, net):
        """The channel track of a net, or its gate track when it has no channel track."""
        if net in self.channel:
            return self.channel[net]
        if net in self.gate:
            return self.gate[net]
        known = ", ".join(list(self.channel) + [net for net in self.gate if net not in self.channel])
        raise MosError(f"no track for net {net!r}; the row has tracks for {known}")

    def riser(self, net, x, top, width=0.5):
        """A Metal3 strap from the net's track at x up to top, with the net's pin at its end."""
        y = self.y(net)
        self.draw.via("Metal2", "Metal3", x, y, columns=2, rows=2)
        self.draw.strap("Metal3", (x, y), (x, top), width)
        self.draw.pin("Metal3", net, x - width / 2, top - width, x + width / 2, top)

    def pins(self, left=(), right=(), length=0.5):
        """A Metal2 pin on the track of each net, at the left or the right end."""
        for nets, x in ((left, self.left), (right, self.right - length)):
            for net in nets:
                y = self.y(net)
                self.draw.pin("Metal2", net, x, y - 0.1, x + length, y + 0.1)
