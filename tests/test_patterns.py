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
