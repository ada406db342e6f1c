import pytest

from rhomatch import spice
from rhomatch.spice import SpiceError

LOCK_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "ss_lowr_hot", "ff_hot_low"]


def test_corners_of_the_lock_in_order(root):
    table = spice.corners(root / "signoff" / "tia.limits.toml")
    assert list(table) == LOCK_CORNERS
    assert table["ff_hot_low"]["vdd"] == 1.08 and table["ff_hot_low"]["temp"] == 125


def test_corners_of_the_matched_cells(root):
    assert list(spice.corners(root / "signoff" / "matched.limits.toml")) == ["tt", "ss_hot", "ff_cold"]


def test_corners_missing_garbled_or_empty_fail(root, tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.corners(tmp_path / "none.toml")
    with pytest.raises(SpiceError, match="can't be read"):
        spice.corners(root / "tests" / "cases" / "garbled.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(SpiceError, match="names no corner"):
        spice.corners(empty)


def test_header_takes_each_library_from_its_own_key(root):
    # ss transistors with bcs passives, so a swapped key shows
    corner = spice.corners(root / "signoff" / "tia.limits.toml")["ss_lowr_hot"]
    lines = spice.header(corner).splitlines()
    sections = {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in lines if line.startswith(".lib")}
    assert sections == {"cornerMOSlv.lib": "mos_ss", "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs"}
    assert ".temp 125" in lines and ".param vdd=1.08" in lines


def test_header_of_a_corner_without_a_key_fails():
    with pytest.raises(KeyError):
        spice.header({"name": "tt", "process": "tt", "res": "typ", "vdd": 1.2, "temp": 27})
