import pytest

from rhomatch import gmid, spice
from rhomatch.gmid import GmidError, interpolate

HEADER = ",".join(gmid.COLUMNS)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def write_table(folder, rows, device="nmos", corner="tt"):
    path = folder / f"gmid_{device}_{corner}.csv"
    path.write_text("\n".join([gmid.STAMP, HEADER, *rows]) + "\n")
    return path


# reader failures

def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="no gm/ID table .*gmid_nmos_tt.csv"):
        gmid.load("nmos", "tt", tmp_path)


def test_unknown_device_fails():
    with pytest.raises(GmidError, match="unknown device 'nfet'"):
        gmid.load("nfet", "tt")


@pytest.mark.parametrize("row, message", [
    ("0.13,0.5,1e-6,10,0.5", "gmid_nmos_tt.csv:4: 5 columns, expected 8"),
    ("0.13,0.5,abc,10,0.5,0.1,1e-15,4e-16", "gmid_nmos_tt.csv:4: not a number"),
    ("0.13,0.5,nan,10,0.5,0.1,1e-15,4e-16", "gmid_nmos_tt.csv:4: NaN"),
])
def test_garbled_row_fails(tmp_path, row, message):
    write_table(tmp_path, ["0.13,0.4,1e-7,15,0.6,0.1,1e-15,4e-16", row])
    with pytest.raises(GmidError, match=message):
        gmid.load("nmos", "tt", tmp_path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "gmid_pmos_tt.csv"
    path.write_text(gmid.STAMP + "\nl_um,vgs,id\n0.13,0.4,1e-7\n")
    with pytest.raises(GmidError, match="gmid_pmos_tt.csv:2: header"):
        gmid.load("pmos", "tt", tmp_path)


def test_empty_table_fails(tmp_path):
    write_table(tmp_path, [])
    with pytest.raises(GmidError, match="no data rows"):
        gmid.load("nmos", "tt", tmp_path)


# interpolation

def test_interpolate_rising_and_falling():
    assert interpolate(1.5, [1.0, 3.0], [10.0, 50.0]) == pytest.approx(20.0)
    assert interpolate(1.5, [3.0, 1.0], [50.0, 10.0]) == pytest.approx(20.0)
    assert interpolate(2.5, [1.0, 2.0, 4.0], [0.0, 1.0, 9.0]) == pytest.approx(3.0)
    assert interpolate(2.5, [4.0, 2.0, 1.0], [9.0, 1.0, 0.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("xs, ys", [([1.0, 3.0], [10.0, 50.0]), ([3.0, 1.0], [50.0, 10.0])])
def test_interpolate_ends(xs, ys):
    assert interpolate(1.0, xs, ys) == 10.0
    assert interpolate(3.0, xs, ys) == 50.0
    for outside in (1.0 - 1e-9, 3.0 + 1e-9):
        with pytest.raises(GmidError, match="outside the range 1 to 3"):
            interpolate(outside, xs, ys)


def test_interpolate_rejects_unsorted_x():
    with pytest.raises(GmidError, match="not monotonic"):
        interpolate(1.5, [1.0, 3.0, 2.0], [0.0, 1.0, 2.0])


def test_gm_id_lookup_takes_the_branch_above_the_peak(tmp_path):
    write_table(tmp_path, [
        "0.3,0.1,1e-8,20,1,0.1,1e-15,4e-16",
        "0.3,0.2,1e-7,25,1,0.1,1e-15,4e-16",
        "0.3,0.3,1e-6,15,1,0.1,1e-15,4e-16",
        "0.3,0.4,1e-5,5,1,0.1,1e-15,4e-16",
    ])
    table = gmid.load("nmos", "tt", tmp_path)
    assert table.at(0.3, gm_id=22)["vgs"] == pytest.approx(0.23)
    assert table.at(0.3, gm_id=18)["vgs"] == pytest.approx(0.27)
    assert table.at(0.3, vgs=0.15)["gm_id"] == pytest.approx(22.5)
    with pytest.raises(GmidError, match="gm_id: 4.9 is outside"):
        table.at(0.3, gm_id=4.9)


# committed tables

@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_load(device, corner):
    assert gmid.load(device, corner).lengths == [0.13, 0.3, 1.0]


def test_length_not_in_table_fails():
    table = gmid.load("nmos", "tt")
    with pytest.raises(GmidError, match="no L = 0.2 um"):
        table.at(0.2, vgs=0.6)


def test_lookup_needs_exactly_one_variable():
    table = gmid.load("nmos", "tt")
    for arguments in ({}, {"vgs": 0.6, "gm_id": 10}):
        with pytest.raises(GmidError, match="exactly one"):
            table.at(0.13, **arguments)


def test_lookup_just_past_each_end_fails():
    table = gmid.load("nmos", "tt")
    rows = table.rows(0.13)
    low, high = rows[0]["vgs"], rows[-1]["vgs"]
    peak = max(row["gm_id"] for row in rows)
    least = rows[-1]["gm_id"]

    assert table.at(0.13, vgs=low)["vgs"] == low
    assert table.at(0.13, vgs=high)["vgs"] == high
    assert table.at(0.13, gm_id=peak)["gm_id"] == peak
    assert table.at(0.13, gm_id=least)["gm_id"] == least
    for arguments in ({"vgs": low - 1e-6}, {"vgs": high + 1e-6},
                      {"gm_id": peak + 1e-6}, {"gm_id": least - 1e-6}):
        with pytest.raises(GmidError, match="outside the range"):
            table.at(0.13, **arguments)


def test_table_against_operating_point(root, tmp_path):
    corner = spice.corners(root / "signoff" / "tia.limits.toml")["tt"]
    point = gmid.load("nmos", "tt").at(0.13, gm_id=8)
    width = 20.0
    deck = "\n".join([
        "* gm/ID table check, sg13_lv_nmos at tt",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        "Vd d 0 0.6",
        f"Vg g 0 {point['vgs']:.6f}",
        f"X1 d g 0 0 sg13_lv_nmos w={width:g}u l=0.13u ng=8",
        ".control",
        "op",
        "print @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[gm]",
        ".endc",
        ".end",
    ]) + "\n"
    output = spice.run(deck, tmp_path)

    current = point["id_per_um"] * width
    assert spice.value(output, "@n.x1.nsg13_lv_nmos[ids]") == pytest.approx(current, rel=0.05)
    assert spice.value(output, "@n.x1.nsg13_lv_nmos[gm]") == pytest.approx(8 * current, rel=0.05)
