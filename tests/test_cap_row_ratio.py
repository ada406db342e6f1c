"""The ratio probe of routed cap_cmim rows on one row, its hand value and its readers."""

import gzip
import importlib.util

import pytest

from rhomatch import capacitor, spice
from rhomatch.kit import KitError

from conftest import ROOT

spec = importlib.util.spec_from_file_location("cap_row_ratio", ROOT / "probes" / "cap_row_ratio.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

# the bench reads the netlist's own capacitors, so only ngspice's arithmetic stands between them
TOLERANCE = 0.002
ROW = probe.Row(4, 6, 2.0)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return probe.measure(ROW, tmp_path_factory.mktemp("cap_row"))


def test_each_group_is_its_units_and_its_plates_wiring(measured):
    expected = probe.hand(ROW, measured.wiring)
    print({group: (measured.farads[group] * 1e15, expected[group] * 1e15) for group in probe.GROUPS})
    assert probe.misses(measured.farads, expected, TOLERANCE) == []
    assert all(measured.wiring[group] > 0 for group in probe.GROUPS)


def test_swapped_doubled_or_unwired_groups_are_caught(measured):
    expected = probe.hand(ROW, measured.wiring)
    swapped = {"A": measured.farads["B"], "B": measured.farads["A"]}
    assert len(probe.misses(swapped, expected, TOLERANCE)) == 2
    for group in probe.GROUPS:
        doubled = dict(measured.farads, **{group: 2 * measured.farads[group]})
        assert [miss[0] for miss in probe.misses(doubled, expected, TOLERANCE)] == [group]
    devices = probe.hand(ROW, {group: 0.0 for group in probe.GROUPS})
    assert len(probe.misses(measured.farads, devices, TOLERANCE)) == 2


def test_misses_at_the_tolerance():
    expected = {"A": 10e-15, "B": 15e-15}
    inside = {"A": 10e-15 * (1 + 0.99 * TOLERANCE), "B": 15e-15 * (1 - 0.99 * TOLERANCE)}
    assert probe.misses(inside, expected, TOLERANCE) == []
    for group in probe.GROUPS:
        for sign in (1, -1):
            outside = dict(expected, **{group: expected[group] * (1 + sign * 1.01 * TOLERANCE)})
            assert [miss[0] for miss in probe.misses(outside, expected, TOLERANCE)] == [group]


def test_unit_value_comes_from_the_kit_s_model():
    typical = capacitor.cmim_model("typ")
    assert capacitor.cmim_model("bcs")["area"] == pytest.approx(0.9 * typical["area"])
    assert capacitor.cmim_model("wcs")["area"] == pytest.approx(1.1 * typical["area"])
    assert capacitor.unit_farads(2.0) == pytest.approx(4 * typical["area"] + 8 * typical["edge"])
    # the design description's 5.15 fF unit of 1.8 um
    assert capacitor.unit_farads(1.8) == pytest.approx(5.148e-15, rel=1e-4)


def kit_copy(tmp_path, monkeypatch, corner_text, model_text):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerCAP.lib").write_text(corner_text)
    (models / "capacitors_mod.lib").write_text(model_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


SECTION = ".LIB cap_typ\n.param cap_carea = {area}\n.include capacitors_mod.lib\n.ENDL cap_typ\n"
CARD = ".model cmim_core C (TC1=3.6E-6 CJ={cj} CJSW={cjsw})\n"


def test_unit_value_from_a_kit_copy(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, SECTION.format(area="2*1E-15"), CARD.format(cj="cap_carea", cjsw="5E-17"))
    assert capacitor.cmim_model() == pytest.approx({"area": 2e-15, "edge": 5e-17})


@pytest.mark.parametrize("area, cj, cjsw, message", [
    ("1.5E-15", "1.5E-15", "4E-17", "does not take CJ"),
    ("1.5E-15", "cap_carea", None, "does not take CJ"),
    ("1.5x-15", "cap_carea", "4E-17", "cap_carea '1.5x-15' is not a number"),
    ("1.5E-15", "cap_carea", "forty", "CJSW 'forty' is not a number"),
])
def test_garbled_model_fails(tmp_path, monkeypatch, area, cj, cjsw, message):
    card = CARD.format(cj=cj, cjsw=cjsw) if cjsw else ".model cmim_core C (CJ=cap_carea)\n"
    kit_copy(tmp_path, monkeypatch, SECTION.format(area=area), card)
    with pytest.raises(capacitor.CapacitorError, match=message):
        capacitor.cmim_model()


def test_missing_model_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, SECTION.format(area="1.5E-15"), "* no card\n")
    with pytest.raises(capacitor.CapacitorError, match="no cmim_core"):
        capacitor.cmim_model()
    with pytest.raises(capacitor.CapacitorError, match="no section cap_wcs"):
        capacitor.cmim_model("wcs")
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib").unlink()
    with pytest.raises(KitError, match="cornerCAP.lib is missing"):
        capacitor.cmim_model()


# what ngspice prints

GOOD = "c_a_a = 2.774754e-14\nc_b_b = 4.186618e-14\nc_both_a = 2.9e-14\nc_both_b = 4.25e-14\n"


def test_printed_values_are_read():
    assert probe.read(GOOD, ROW) == {"a": {"A": 2.774754e-14}, "b": {"B": 4.186618e-14},
                                     "both": {"A": 2.9e-14, "B": 4.25e-14}}
    assert probe.read(GOOD.replace("2.774754e-14", "1e-18"), ROW)["a"]["A"] == 1e-18


def test_a_common_plate_row_reads_one_group_at_a_time(tmp_path):
    row = probe.Row(4, 6, 2.0, "bottom")
    assert probe.read(GOOD, row) == {"a": {"A": 2.774754e-14}, "b": {"B": 4.186618e-14}}
    text = probe.deck(row, tmp_path / "row.spice")
    assert "xboth" not in text
    assert text.count(" 0 ac 1") == 2 and "vsensea_c_bottom a_c_bottom 0 0" in text


def test_deck_drives_each_top_plate_alone_and_both_together(tmp_path):
    lines = probe.deck(ROW, tmp_path / "row.spice").splitlines()
    driven = sorted(line.split()[1] for line in lines if line.endswith(" 0 ac 1"))
    assert driven == ["a_ca_top", "b_cb_top", "both_ca_top", "both_cb_top"]
    sensed = sorted(line.split()[1] for line in lines if line.startswith("vsense"))
    assert sensed == sorted(f"{tag}_{net}" for tag in ("a", "b", "both") for net in ("ca_bottom", "cb_bottom"))
    assert "let c_a_a = imag(i(vsensea_ca_bottom)) / (2 * pi * 1e+06)" in lines


@pytest.mark.parametrize("output, message", [
    ("", "no value for c_a_a"),
    (GOOD.replace("c_both_b = 4.25e-14\n", ""), "no value for c_both_b"),
    (GOOD.replace("c_a_a = 2.774754e-14", "c_a_a = 2.77e-14 fF"), "no value for c_a_a"),
    (GOOD.replace("2.774754e-14", "nan"), "no value for c_a_a"),
    (GOOD.replace("2.774754e-14", "-"), "not a number"),
    (GOOD.replace("2.774754e-14", "2.7.7e-14"), "not a number"),
    (GOOD.replace("4.186618e-14", "0.000000e+00"), "c_b_b = 0.0"),
    (GOOD.replace("4.186618e-14", "-1e-18"), "c_b_b = -1e-18"),
    (GOOD.replace("4.186618e-14", "1e999"), "c_b_b = inf"),
])
def test_missing_garbled_or_unphysical_values_fail(output, message):
    with pytest.raises((spice.SpiceError, probe.RatioError), match=message):
        probe.read(output, ROW)


def netlist(tmp_path, lines):
    path = tmp_path / "row.spice"
    path.write_text(".subckt row ca_top ca_bottom cb_top cb_bottom vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_coupling_counts_every_piece_of_both_nets(tmp_path):
    path = netlist(tmp_path, ["C1 ca_top ca_bottom 1f", "C2 ca_bottom.$3.Metal4 ca_top.$8.Metal3 0.5f",
                              "C3 ca_top cb_bottom 2f", "C4 ca_top.P0.MIM vss 4f",
                              "R1 ca_top ca_top.$8.Metal3 2"])
    assert probe.coupling(path, "ca_top", "ca_bottom") == pytest.approx(1.5e-15)
    assert probe.coupling(path, "cb_top", "cb_bottom") == 0.0
    assert probe.coupling_by_layers(path, "ca_top", "ca_bottom") == pytest.approx(
        {("port", "port"): 1e-15, ("Metal3", "Metal4"): 0.5e-15})


@pytest.mark.parametrize("line", ["C1 ca_top ca_bottom", "C1 ca_top ca_bottom 1f m=2"])
def test_unread_capacitor_fails(tmp_path, line):
    with pytest.raises(probe.RatioError, match="not read"):
        probe.coupling(netlist(tmp_path, [line]), "ca_top", "ca_bottom")


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        probe.coupling(netlist(tmp_path, ["C1 ca_top ca_bottom 1ff"]), "ca_top", "ca_bottom")


def test_schematic_of_a_common_plate_row_has_one_net_for_it():
    row = probe.Row(4, 6, 2.0, "bottom")
    assert row.ports == ["ca_top", "c_bottom", "cb_top", "vss"]
    text = probe.schematic(row)
    assert text.count(" ca_top c_bottom cap_cmim w=2e-6 l=2e-6") == 4
    assert text.count(" cb_top c_bottom cap_cmim") == 6
    assert text.count(" vss vss cap_cmim") == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(probe.RatioError, match="missing"):
        probe.coupling(tmp_path / "none.spice", "ca_top", "ca_bottom")


def test_table_has_a_line_a_row():
    result = probe.Result(ROW, 1.99, True, {"A": 27.75e-15, "B": 41.87e-15}, {"A": 2.47e-15, "B": 3.95e-15},
                          None, None)
    head, line = probe.table([result]).splitlines()
    assert head.split()[:3] == ["row", "side", "um"]
    assert line.split() == ["cap_4_6_2um_own", "2", "1.99", "straight", "27.750", "41.870", "1.5088",
                            "1.500", "+0.59", "2.470", "3.950", "-"]
    result.both = {"A": 29e-15, "B": 42.5e-15}
    assert probe.table([result]).splitlines()[1].split()[-1] == "1.4655"


# where klayout-pex's report puts each node

def report(tmp_path, items):
    body = "".join(f"<item><values><value>polygon: ({polygon})</value><value>[#net] text: {node}</value>"
                   f"</values></item>" for node, polygon in items)
    path = tmp_path / "report.rdb.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(f'<?xml version="1.0" encoding="utf-8"?><report-database><items>{body}</items>'
                     f"</report-database>")
    return path


def test_node_places_are_the_centres_of_their_marks(tmp_path):
    path = report(tmp_path, [("ca_top.$1.TopMetal1", "0,0;0,2;2,2;2,0"),
                             ("ca_bottom.P0.Metal5", "4,1;4,3;6,3;6,1")])
    assert probe.node_places(path) == {"ca_top.$1.TopMetal1": (1.0, 1.0), "ca_bottom.P0.Metal5": (5.0, 2.0)}


@pytest.mark.parametrize("items, message", [
    ([("ca_top.$1.TopMetal1", "0,0;0,2;2")], "not read"),
    ([("ca_top.$1.TopMetal1", "0,0;0,two")], "not read"),
    ([("ca_top.$1.TopMetal1", "0,0;0,2"), ("ca_top.$1.TopMetal1", "1,0;1,2")], "two places"),
])
def test_garbled_node_marks_fail(tmp_path, items, message):
    with pytest.raises(probe.RatioError, match=message):
        probe.node_places(report(tmp_path, items))


def test_missing_or_unreadable_report_fails(tmp_path):
    with pytest.raises(probe.RatioError, match="missing"):
        probe.node_places(tmp_path / "none.rdb.gz")
    (tmp_path / "plain.rdb.gz").write_text("<report-database/>")
    with pytest.raises(probe.RatioError, match="can't be read"):
        probe.node_places(tmp_path / "plain.rdb.gz")


def test_tab_coupling_splits_a_unit_from_its_neighbour(tmp_path):
    # 2 um units at a 4 um pitch: unit 0 centred at 1 um, unit 1 at 5 um
    places = {"ca_top.$1.TopMetal1": (0.1, 3.0), "ca_top.$2.TopMetal1": (4.1, 3.0), "ca_top.$3.Metal3": (0.1, 4.0),
              "ca_bottom.P0.Metal5": (1.0, 1.0), "ca_bottom.$5.Metal5": (2.9, 3.0)}
    path = netlist(tmp_path, ["C1 ca_top.$1.TopMetal1 ca_bottom.P0.Metal5 1f",
                              "C2 ca_bottom.$5.Metal5 ca_top.$1.TopMetal1 0.5f",
                              "C3 ca_top.$2.TopMetal1 ca_bottom.P0.Metal5 0.25f",
                              "C4 ca_top.$3.Metal3 ca_bottom.P0.Metal5 2f"])
    found = probe.tab_coupling(path, places, "ca_top", "ca_bottom", 2.0, 4.0)
    assert found == pytest.approx({"own": 1.5e-15, "neighbour": 0.25e-15})
    del places["ca_top.$2.TopMetal1"]
    with pytest.raises(probe.RatioError, match="not in klayout-pex's report"):
        probe.tab_coupling(path, places, "ca_top", "ca_bottom", 2.0, 4.0)
