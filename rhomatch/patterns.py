"""Unit sequences for matched arrays: interleaved rows with dummies, and their centroids."""

import math
from fractions import Fraction

DUMMY = "D"
MOST_HALF = 10           # units in each half of a row that common_centroid_row arranges
SEARCH_STEPS = 200000    # places tried by one_centroid_row before it gives up


class PatternError(ValueError):
    pass


def centroid(sequence, group):
    """Mean position of a group's units in a row, as an exact fraction."""
    places = [i for i, name in enumerate(sequence) if name == group]
    if not places:
        raise PatternError(f"group {group!r} has no unit in {''.join(sequence)}")
    return Fraction(sum(places), len(places))


def centroid_2d(places):
    """Mean (x, y) of a list of unit positions."""
    if not places:
        raise PatternError("no unit positions given")
    return (Fraction(sum(p[0] for p in places), len(places)),
            Fraction(sum(p[1] for p in places), len(places)))


def groups_of(sequence):
    return sorted({name for name in sequence if name != DUMMY})


def _second_moment_spread(sequence):
    centre = Fraction(len(sequence) - 1, 2)
    moments = []
    for group in groups_of(sequence):
        places = [i for i, name in enumerate(sequence) if name == group]
        moments.append(sum((p - centre) ** 2 for p in places) / len(places))
    return max(moments) - min(moments)


def _arrangements(counts):
    """Every distinct order of a multiset given as {name: count}, each once."""
    names = [name for name in counts if counts[name] > 0]
    if not names:
        yield ()
        return
    for name in names:
        counts[name] -= 1
        for rest in _arrangements(counts):
            yield (name,) + rest
        counts[name] += 1


def _best_half(counts):
    """Arrangement of the left half with the least spread of second moments.

    Ties go to the first arrangement found, so the group named first sits outermost.
    """
    best = None
    for half in _arrangements(dict(counts)):
        score = _second_moment_spread(list(half) + list(reversed(half)))
        if best is None or score < best[0]:
            best = (score, half)
    return list(best[1])


def _most(odd):
    return 2 * MOST_HALF + odd


def _split(counts):
    return ", ".join(f"{name} {count}" for name, count in counts.items())


def one_centroid_row(counts):
    """A row of these counts whose groups share one centroid without the row reading the same
    from both ends, with a dummy at each end, or None where there is none.

    Every group's positions must add up to its count times the row's middle, which needs an odd
    total where two or more groups are odd. The search fills the places left to right, keeping
    each group's sum within what its remaining units can still reach, and takes rows of up to
    the generator's most units. It gives up after SEARCH_STEPS places tried.
    """
    total = sum(counts.values())
    if total > _most(1):
        return None
    names = list(counts)
    targets = {}
    for name in names:
        needed = Fraction(counts[name] * (total - 1), 2)
        if needed.denominator != 1:
            return None
        targets[name] = int(needed)
    row = []
    left = dict(counts)
    sums = dict.fromkeys(names, 0)
    tried = [0]

    def reachable(place):
        for name in names:
            remaining, need = left[name], targets[name] - sums[name]
            low = sum(range(place, place + remaining))
            high = sum(range(total - remaining, total))
            if not low <= need <= high:
                return False
        return True

    def fill(place):
        if place == total:
            return True
        for name in names:
            if not left[name] or tried[0] >= SEARCH_STEPS:
                continue
            tried[0] += 1
            left[name] -= 1
            sums[name] += place
            row.append(name)
            if reachable(place + 1) and fill(place + 1):
                return True
            row.pop()
            sums[name] -= place
            left[name] += 1
        return False

    if not fill(0):
        return None
    return [DUMMY] + row + [DUMMY]


def _passing_split(counts):
    """Words naming a split of the same ratio that common_centroid_row takes, or a row of these
    counts with one centroid that check_row takes."""
    doubled = {name: 2 * count for name, count in counts.items()}
    if sum(doubled.values()) <= _most(0):
        return f"the doubled split {_split(doubled)} has no odd group, and this generator arranges it"
    common = math.gcd(*counts.values())
    least = {name: count // common for name, count in counts.items()}
    if sum(1 for count in least.values() if count % 2) > 1:
        least = {name: 2 * count for name, count in least.items()}
    if sum(least.values()) <= _most(sum(1 for count in least.values() if count % 2)):
        return (f"the doubled split is more than the {_most(0)} units this generator arranges, and the "
                f"least split of the same ratio that it arranges is {_split(least)}")
    row = one_centroid_row(counts)
    if row is not None:
        return (f"the doubled split is more than the {_most(0)} units this generator arranges, but the row "
                f"{' '.join(row)} has one centroid, and a row given as that sequence is taken")
    return (f"no split of the same ratio is within the {_most(0)} units this generator arranges, and no row "
            f"of these counts with one centroid was found")


def common_centroid_row(counts, dummies=1):
    """A symmetric row such as D A B B A A B B A D for counts {'A': 4, 'B': 4}.

    The row reads the same from both ends, so every group's centroid sits at the row's
    centre. That needs an even count in every group but at most one, whose odd unit
    takes the middle.
    """
    if not counts:
        raise PatternError("no groups given")
    for name, count in counts.items():
        if name == DUMMY:
            raise PatternError(f"{DUMMY!r} is reserved for dummies")
        if not isinstance(count, int) or count < 1:
            raise PatternError(f"group {name!r} needs a whole number of units, got {count!r}")
    if dummies < 1:
        raise PatternError("a matched row needs a dummy at each end")
    odd = sorted(name for name, count in counts.items() if count % 2)
    if len(odd) > 1:
        raise PatternError(f"odd split: groups {', '.join(odd)} have odd unit counts ({_split(counts)}), and a "
                           f"row of this generator reads the same from both ends, so it has room for one odd "
                           f"group in its middle; {_passing_split(counts)}")
    total = sum(counts.values())
    if total > _most(len(odd)):
        raise PatternError(f"{total} units are more than this row generator arranges; it takes at most "
                           f"{_most(0)} units, or {_most(1)} with one odd group")
    half = _best_half({name: count // 2 for name, count in counts.items()})
    middle = odd[:1]
    row = half + middle + list(reversed(half))
    sequence = [DUMMY] * dummies + row + [DUMMY] * dummies
    check_row(sequence)
    return sequence


def _passing_row(sequence):
    """Words naming a row of the same groups and counts that check_row takes."""
    counts = {group: sum(1 for name in sequence if name == group) for group in groups_of(sequence)}
    try:
        row = common_centroid_row(counts)
    except PatternError:
        row = one_centroid_row(counts)
    if row is None:
        return f"no row of these counts ({_split(counts)}) with one centroid was found"
    return f"the row {' '.join(row)} has the same counts and one centroid"


def check_row(sequence):
    """Refuse a row without a dummy at each end or with groups of different centroids."""
    if len(sequence) < 3:
        raise PatternError("a matched row needs at least one unit between two dummies")
    if sequence[0] != DUMMY or sequence[-1] != DUMMY:
        raise PatternError(f"missing dummy: row {''.join(sequence)} must start and end with {DUMMY}")
    groups = groups_of(sequence)
    if not groups:
        raise PatternError("the row holds dummies only")
    centres = {group: centroid(sequence, group) for group in groups}
    if len(set(centres.values())) > 1:
        listing = ", ".join(f"{g} at {float(c):g}" for g, c in centres.items())
        raise PatternError(f"groups do not share a centroid: {listing}; {_passing_row(sequence)}")
    return centres[groups[0]]


def series_chain(sequence, group):
    """Order in which a group's units are joined in series, left to right.

    Consecutive units are joined alternately at the top and the bottom, so the chain
    starts and ends at a bottom terminal when the count is even.
    """
    places = [i for i, name in enumerate(sequence) if name == group]
    links = []
    for k in range(len(places) - 1):
        side = "top" if k % 2 == 0 else "bottom"
        links.append((places[k], places[k + 1], side))
    start = (places[0], "bottom")
    end = (places[-1], "bottom" if len(places) % 2 == 0 else "top")
    return start, links, end


class UnitRow:
    """Group lookups and the drawing shared by the rows of equal units. A row keeps its units in
    self.units and what it has drawn in self.draw (a route.Drawing)."""

    @property
    def cell(self):
        return self.draw.cell

    @property
    def bbox(self):
        """Box around the units and everything the row has drawn so far, in um."""
        return self.draw.bbox

    @property
    def boundary(self):
        """Box that keeps the kit's spaces to any neighbour whose boundary it touches, in um."""
        return self.draw.boundary

    def of(self, group):
        return [unit for unit in self.units if unit.group == group]

    @property
    def dummies(self):
        return self.of(DUMMY)

    @property
    def left(self):
        return self.units[0].left

