import re
from fractions import Fraction

import pytest

from rhomatch.patterns import (PatternError, centroid, check_row, common_centroid_row,
                               series_chain)
from rhomatch.route import clear_of, nesting_depths


@pytest.mark.parametrize("counts", [{"P": 4, "N": 4}, {"P": 2, "N": 2}])
def test_groups_share_the_row_centre(counts):
    row = common_centroid_row(counts)
    centre = Fraction(len(row) - 1, 2)
    assert row[0] == row[-1] == "D"
    for group, count in counts.items():
        assert row.count(group) == count
        assert centroid(row, group) == centre


def test_feedback_row_is_abba():
    assert "".join(common_centroid_row({"P": 4, "N": 4})) == "DPNNPPNNPD"


@pytest.mark.parametrize("counts", [{"A": 2, "B": 4}, {"B": 4, "A": 2}])
def test_unequal_groups_in_both_orders(counts):
    row = common_centroid_row(counts)
    assert centroid(row, "A") == centroid(row, "B") == Fraction(len(row) - 1, 2)
    assert row.count("A") == 2 and row.count("B") == 4


def test_odd_unit_takes_the_middle():
    row = common_centroid_row({"A": 1, "B": 2})
    assert "".join(row) == "DBABD"


@pytest.mark.parametrize("row", ["PNNP", "DPNNP", "PNNPD"])
def test_missing_dummy_is_refused(row):
    with pytest.raises(PatternError, match="missing dummy"):
        check_row(list(row))


def test_odd_split_is_refused():
    with pytest.raises(PatternError, match="odd split"):
        common_centroid_row({"A": 3, "B": 1})


@pytest.mark.parametrize("counts, named, passes", [
    ({"A": 1, "B": 3}, "the doubled split A 2, B 6 has no odd group, and this generator arranges it",
     {"A": 2, "B": 6}),
    ({"B": 3, "A": 1}, "the doubled split B 6, A 2 has no odd group", {"B": 6, "A": 2}),
    ({"A": 5, "B": 5}, "the doubled split A 10, B 10 has no odd group", {"A": 10, "B": 10}),
    # doubled, 22 and 22 are too many, so the least split of the same ratio is named
    ({"A": 11, "B": 11}, "the least split of the same ratio that it arranges is A 2, B 2",
     {"A": 2, "B": 2}),
    ({"A": 1, "B": 1, "C": 1}, "the doubled split A 2, B 2, C 2 has no odd group", {"A": 2, "B": 2, "C": 2}),
])
def test_odd_split_refusal_names_a_split_that_passes(counts, named, passes):
    with pytest.raises(PatternError, match=re.escape(named)):
        common_centroid_row(counts)
    check_row(common_centroid_row(passes))


def test_odd_split_with_no_passing_ratio_says_so():
    with pytest.raises(PatternError, match="no split of the same ratio"):
        common_centroid_row({"A": 1, "B": 21})


@pytest.mark.parametrize("counts, most", [
    ({"A": 10, "B": 10}, None), ({"A": 10, "B": 12}, 20), ({"B": 12, "A": 10}, 20),
    ({"A": 10, "B": 11}, None), ({"A": 12, "B": 11}, 21), ({"A": 21}, None), ({"A": 22}, 20),
])
def test_most_units_a_row_takes_is_named(counts, most):
    if most is None:
        sequence = common_centroid_row(counts)
        assert len(sequence) == sum(counts.values()) + 2
        return
    with pytest.raises(PatternError, match=rf"^{sum(counts.values())} units are more than this row "
                                           rf"generator arranges; it takes at most 20 units, or 21 with one odd group"):
        common_centroid_row(counts)


def test_shifted_groups_are_refused():
    with pytest.raises(PatternError, match="do not share a centroid"):
        check_row(list("DPPNND"))


@pytest.mark.parametrize("counts", [{"A": 0, "B": 2}, {"A": 1.5}, {"D": 2}, {}])
def test_bad_counts_are_refused(counts):
    with pytest.raises(PatternError):
        common_centroid_row(counts)


def test_no_dummies_is_refused():
    with pytest.raises(PatternError, match="dummy"):
        common_centroid_row({"A": 2, "B": 2}, dummies=0)


def test_series_chain_alternates_ends():
    row = common_centroid_row({"P": 4, "N": 4})
    start, links, end = series_chain(row, "P")
    assert start == (1, "bottom") and end == (8, "bottom")
    assert links == [(1, 4, "top"), (4, 5, "bottom"), (5, 8, "top")]


@pytest.mark.parametrize("spans, depths", [
    ([(1, 4), (2, 3)], [1, 0]),
    ([(2, 3), (1, 4)], [0, 1]),
    ([(0, 9), (1, 4), (2, 3), (5, 8)], [2, 1, 0, 0]),
])
def test_nested_tracks(spans, depths):
    assert nesting_depths(spans) == depths


@pytest.mark.parametrize("spans", [[(1, 4), (3, 6)], [(3, 6), (1, 4)]])
def test_crossing_tracks_are_refused(spans):
    with pytest.raises(ValueError, match="cross"):
        nesting_depths(spans)


def test_strap_clearance():
    assert clear_of(2, [(3, 6)]) and not clear_of(3, [(3, 6)])
