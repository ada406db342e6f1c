"""Sizing rules for matched units, from The Art of Analog Layout (Hastings), section 7.2.

Section 7.2.1 (Random Statistical Fluctuations): the random mismatch of a pair of capacitors
(equation 7.4) and of a pair of resistors (equation 7.5), each with its constants k_a and k_p
for the areal and the peripheral fluctuations, and the width that gives a resistor pair of a
new value the matching of a known one (equations 7.6A and 7.6B).

Section 7.2.2 (Process Biases): the ratio of two drawn widths, two drawn lengths or the areas of
two drawn rectangles once every edge has moved by a process bias.

Every function takes plain numbers and any consistent units: ohm and um for the resistor
equations (k_a in ohm um^2, k_p in ohm um^3), one unit of capacitance for equation 7.4 (k_a in
that unit, k_p in that unit to the power 1.5). A mismatch is relative (0.001 is 0.1 %) and is
the standard deviation of the difference of the pair.
"""

import math
import numbers


class ScalingError(ValueError):
    pass


def _is_number(value):
    return (not isinstance(value, bool) and isinstance(value, numbers.Real)
            and math.isfinite(value))


def _check_positive(**values):
    """Refuse a size or value at or below zero, or one that is not a finite number, naming it."""
    for name, value in values.items():
        if not _is_number(value):
            raise ScalingError(f"{name} must be a finite number, got {value!r}")
        if value <= 0:
            raise ScalingError(f"{name} must be above zero, got {value!r}")


def _check_constants(k_a, k_p):
    for name, value in (("k_a", k_a), ("k_p", k_p)):
        if not _is_number(value):
            raise ScalingError(f"{name} must be a finite number, got {value!r}")
        if value < 0:
            raise ScalingError(f"{name} must not be below zero, got {value!r}")


def _pair_value(name, value):
    """One value, or the smaller of a pair: the matching of two different values is that of the
    smaller one (section 7.2.1)."""
    if isinstance(value, (tuple, list)):
        if len(value) != 2:
            raise ScalingError(f"{name} must be one value or a pair of two, got {value!r}")
        _check_positive(**{f"{name}[0]": value[0], f"{name}[1]": value[1]})
        return min(value)
    _check_positive(**{name: value})
    return value


# section 7.2.1, random statistical fluctuations

def capacitor_mismatch(c, k_a, k_p):
    """Equation 7.4: the random mismatch of a pair of capacitors of value c.

    For two different values, c is the smaller one, or pass the pair as (c1, c2).
    """
    c = _pair_value("c", c)
    _check_constants(k_a, k_p)
    return math.sqrt(k_a + k_p / math.sqrt(c)) / math.sqrt(c)


def resistor_mismatch(w, r, k_a, k_p):
    """Equation 7.5: the random mismatch of a pair of resistors of width w and resistance r.

    For two different resistances, r is the smaller one, or pass the pair as (r1, r2).
    """
    _check_positive(w=w)
    r = _pair_value("r", r)
    _check_constants(k_a, k_p)
    return math.sqrt(k_a + k_p / w) / (w * math.sqrt(r))


def resistor_width(mismatch, r, k_a, k_p):
    """The width at which equation 7.5 gives mismatch for resistance r (or the smaller of a
    pair), with both terms: the root of mismatch^2 r w^3 - k_a w - k_p = 0, which is the only
    positive one."""
    _check_positive(mismatch=mismatch)
    r = _pair_value("r", r)
    _check_constants(k_a, k_p)
    if k_a == 0 and k_p == 0:
        raise ScalingError("k_a and k_p are both zero, so every width matches perfectly")

    def excess(w):
        return mismatch**2 * r * w**3 - k_a * w - k_p

    # the areal extreme (k_p left out) and the peripheral one (k_a left out) each give a width
    # at or below the root
    low = max(math.sqrt(k_a / r) / mismatch, (k_p / (r * mismatch**2)) ** (1 / 3))
    high = 2 * low
    while excess(high) < 0:
        high *= 2
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return high


def width_areal(w1, r1, r2):
    """Equation 7.6A: the width for r2 that matches as well as width w1 does for r1, where
    areal fluctuations dominate. r1 or r2 may be a pair, of which the smaller is used."""
    _check_positive(w1=w1)
    r1 = _pair_value("r1", r1)
    r2 = _pair_value("r2", r2)
    return w1 * math.sqrt(r1 / r2)


def width_peripheral(w1, r1, r2):
    """Equation 7.6B: as width_areal, where peripheral fluctuations dominate."""
    _check_positive(w1=w1)
    r1 = _pair_value("r1", r1)
    r2 = _pair_value("r2", r2)
    return w1 * (r1 / r2) ** (1 / 3)


def scaled_width(w1, r1, r2):
    """The larger of equations 7.6A and 7.6B: a pair of resistance r2 (or the pair r2, of which
    the smaller counts) at this width matches at least as well as a pair of r1 at width w1."""
    return max(width_areal(w1, r1, r2), width_peripheral(w1, r1, r2))


# section 7.2.2, process biases

def _biased(name, drawn, bias, segments=1):
    """The actual size of a drawn size divided into equal segments, each of whose ends moves
    by the bias."""
    _check_positive(**{name: drawn})
    if isinstance(segments, bool) or not isinstance(segments, numbers.Integral) or segments < 1:
        raise ScalingError(f"the segments of {name} must be a whole number of at least 1, "
                           f"got {segments!r}")
    actual = segments * (drawn / segments + bias)
    if actual <= 0:
        raise ScalingError(f"a bias of {bias!r} leaves nothing of {name} {drawn!r}")
    return actual


def _check_bias(bias):
    if not _is_number(bias):
        raise ScalingError(f"bias must be a finite number, got {bias!r}")


def width_ratio(w1, w2, bias):
    """The ratio of the actual widths of two drawn widths, w1 over w2, under a process bias."""
    _check_bias(bias)
    return _biased("w1", w1, bias) / _biased("w2", w2, bias)


def length_ratio(l1, l2, bias, segments=(1, 1)):
    """The ratio of the actual lengths l1 over l2 under a process bias of the contacts. Each
    length may be divided into equal segments, each of which takes the bias: a 20 um resistor
    against a 40 um one laid out in two 20 um segments (segments=(1, 2)) keeps the ratio 0.5."""
    _check_bias(bias)
    if not isinstance(segments, (tuple, list)) or len(segments) != 2:
        raise ScalingError(f"segments must be a pair of counts, got {segments!r}")
    return _biased("l1", l1, bias, segments[0]) / _biased("l2", l2, bias, segments[1])


def area_ratio(rect1, rect2, bias):
    """The ratio of the actual areas of two drawn rectangles, each given as (width, length),
    under a process bias of their edges."""
    _check_bias(bias)
    sides = {}
    for name, rect in (("rect1", rect1), ("rect2", rect2)):
        if not isinstance(rect, (tuple, list)) or len(rect) != 2:
            raise ScalingError(f"{name} must be a (width, length) pair, got {rect!r}")
        sides[name] = (_biased(f"{name} width", rect[0], bias),
                       _biased(f"{name} length", rect[1], bias))
    return (sides["rect1"][0] * sides["rect1"][1]) / (sides["rect2"][0] * sides["rect2"][1])
