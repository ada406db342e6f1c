"""Rows of equal square cap_cmim units."""

from dataclasses import dataclass, field

import math

from .kit import check_finite, grid, rule, snap, um
from .patterns import UnitRow, check_row


class CapacitorError(ValueError):
    pass


def least_side():
    """Smallest square unit on the grid that meets both the width (Mim.a) and the area (Mim.f) rules."""
    step = grid()
    side = max(rule("Mim_a"), math.sqrt(rule("Mim_f")))
    return round(math.ceil(round(side / step, 6)) * step, 6)


def check_units(side, pitch, left=0.0, bottom=0.0):
    """Refuse a cap_cmim unit or a pitch that the kit's rules don't allow."""
    check_finite(CapacitorError, side=side, pitch=pitch, left=left, bottom=bottom)
    if snap(side) * snap(side) > rule("Mim_g") + 1e-9:
        raise CapacitorError(f"cap_cmim of {side} um square is over the kit's largest MIM area "
                             f"{rule('Mim_g'):g} um2 (Mim.g)")
    if side < rule("Mim_a"):
        raise CapacitorError(f"cap_cmim side {side} is below the kit's minimum {rule('Mim_a')}")
    if side * side < rule("Mim_f"):
        raise CapacitorError(f"cap_cmim of {side} um square is below the kit's least area {rule('Mim_f')} um2")
    plate = side + 2 * rule("Mim_c")
    if pitch < plate + rule("Mn_b"):
        raise CapacitorError(f"pitch {pitch} leaves the Metal5 plates closer than the kit allows")


@dataclass
class CapUnit:
    index: int
    group: str
    left: float
    bottom: float
    side: float
    instance: object = field(repr=False, default=None)

    @property
    def x(self):
        return self.left + self.side / 2

    @property
    def y(self):
        return self.bottom + self.side / 2


class CapacitorRow(UnitRow):
    """Square cap_cmim units side by side in the order of a checked sequence.

    The bottom plate is Metal5 and the top plate TopMetal1, as the PCell draws them.
    """

    def __init__(self, kit, sequence, side, pitch, left=0.0, bottom=0.0):
        check_row(sequence)
        check_units(side, pitch, left, bottom)
        self.kit = kit
        self.sequence = list(sequence)
        self.side = snap(side)
        self.pitch = snap(pitch)
        cell = kit.pcell("cmim", w=um(side), l=um(side))
        self.units = []
        for index, group in enumerate(sequence):
            x = snap(left + index * self.pitch)
            instance = kit.place(cell, x, bottom)
            self.units.append(CapUnit(index, group, x, bottom, self.side, instance))

    @property
    def plate_margin(self):
        return rule("Mim_c")
