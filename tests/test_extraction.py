"""klayout-pex against signoff's Magic extraction of the feedback network, at tt."""

import math
import re

import pytest

from rhomatch import kpex, spice
from tia import bench, extraction

from conftest import ROOT, signoff_extract

KPEX = ROOT / "build" / "pex" / "tia_feedback.spice"
AGREED = {"rfp": 4300.0, "rfn": 4300.0, "cfp_ff": 10.0, "cfn_ff": 10.0, "cinp_ff": 18.0, "cinn_ff": 16.0}


@pytest.fixture(scope="module")
def magic(tmp_path_factory):
    path = signoff_extract("tia_feedback", tmp_path_factory.mktemp("magic"), "-D", "pex=")
    assert "extracted by Magic" in path.read_text().splitlines()[0]
    return path


@pytest.fixture(scope="module")
def magic_figures(magic, tmp_path_factory):
    return extraction.figures(magic, tmp_path_factory.mktemp("magic_run"))


def test_klayout_pex_agrees_with_magic(magic_figures, tmp_path):
    assert KPEX.is_file(), "run make pex"
    kpex = extraction.figures(KPEX, tmp_path)
    print({name: (round(kpex[name], 2), round(magic_figures[name], 2)) for name in kpex})
    assert extraction.misses(kpex, magic_figures) == []


def test_halved_capacitance_is_caught(magic_figures, tmp_path):
    halved = tmp_path / "tia_feedback.spice"
    lines = []
    for line in KPEX.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", words[3])
            words[3] = f"{float(match.group(1)) / 2:.6g}{match.group(2)}"
            line = " ".join(words)
        lines.append(line)
    halved.write_text("\n".join(lines) + "\n")
    found = extraction.misses(extraction.figures(halved, tmp_path / "run"), magic_figures)
    assert any(line.startswith("cinp_ff") for line in found), found


def test_figures_against_a_hand_network(tmp_path):
    # Cf of 10 fF a half, 1 fF from inp to inn, 0.5 fF from inp to outn, 5 fF and 3 fF to vss.
    # In opposite phase the inp-inn coupling loads each input twice and the cross term
    # takes from Cf of the N half; in phase the input figures would read 15.5 and 13.
    netlist = tmp_path / "tia_feedback.spice"
    netlist.write_text("\n".join([
        ".subckt tia_feedback inp inn outp outn vss",
        "R1 inp outp 4k", "R2 inn outn 4.1k", "C1 inp outp 10f", "C2 inn outn 10f",
        "C3 inp inn 1f", "C4 inp outn 0.5f", "C5 inp vss 5f", "C6 inn vss 3f", ".ends", ""]))
    found = extraction.figures(netlist, tmp_path / "run")
    hand = {"rfp": 4000.0, "rfn": 4100.0, "cfp_ff": 10.0, "cfn_ff": 9.5, "cinp_ff": 17.5, "cinn_ff": 15.0}
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="missing"):
        extraction.figures(tmp_path / "tia_feedback.spice", tmp_path / "run")


def test_netlist_that_prints_nothing_fails(tmp_path):
    netlist = tmp_path / "tia_feedback.spice"
    netlist.write_text(".subckt tia_feedback inp inn outp outn vss\nR1 inp outp 1k\n.ends\n")
    with pytest.raises((bench.BenchError, spice.SpiceError)):
        extraction.figures(netlist, tmp_path / "run")


@pytest.mark.parametrize("name", sorted(AGREED))
@pytest.mark.parametrize("sign", [1, -1])
def test_each_tolerance_just_inside_and_just_past(name, sign):
    tolerance = extraction.TOLERANCE[name]
    inside = dict(AGREED, **{name: AGREED[name] * (1 + sign * tolerance * 0.99)})
    past = dict(AGREED, **{name: AGREED[name] * (1 + sign * tolerance * 1.01)})
    assert extraction.misses(inside, AGREED) == []
    assert [line.split(":")[0] for line in extraction.misses(past, AGREED)] == [name]


def test_tolerances_are_those_asked():
    assert {name: extraction.TOLERANCE[name] for name in ("rfp", "rfn")} == {"rfp": 0.01, "rfn": 0.01}
    assert {extraction.TOLERANCE[name] for name in AGREED if name.startswith("c")} == {0.15}


def test_candidate_and_reference_in_both_orders():
    # 1.5 % apart is past 1 % on Rf whichever side is the reference
    low = dict(AGREED, rfp=4300.0)
    high = dict(AGREED, rfp=4364.5)
    assert [line.split(":")[0] for line in extraction.misses(low, high)] == ["rfp"]
    assert [line.split(":")[0] for line in extraction.misses(high, low)] == ["rfp"]


@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0, -10.0, "4300"])
@pytest.mark.parametrize("side", ["candidate", "reference"])
def test_missing_or_garbled_figure_fails(value, side):
    broken = dict(AGREED, cinn_ff=value)
    if value is None:
        del broken["cinn_ff"]
    pair = (broken, AGREED) if side == "candidate" else (AGREED, broken)
    with pytest.raises(extraction.ExtractionError, match=f"{side} cinn_ff"):
        extraction.misses(*pair)


def test_reduction_keeps_the_ac_response(tmp_path):
    # make pex signs off TICER's reduced netlist; the full one stays in the run folder
    full_raw = ROOT / "build" / "pex" / "tia.run" / "tia__tia" / "tia_k25d_pex_netlist.spice"
    reduced = ROOT / "build" / "pex" / "tia.spice"
    assert full_raw.is_file() and reduced.is_file(), "run make pex"
    full = tmp_path / "tia.spice"
    schematic = (ROOT / "build" / "netlist" / "tia.spice").read_text()
    full.write_text(kpex.reconcile(full_raw.read_text(), "tia", schematic))
    assert full.read_text().count("\nR") > 2 * reduced.read_text().count("\nR")

    need = ("zt_ohm", "f3db_mhz", "peaking_db", "vocm_v")
    figures = {name: bench.run("ac", "tt", path, tmp_path / name, need=need)
               for name, path in (("full", full), ("reduced", reduced))}
    print({name: (figures["full"][name], figures["reduced"][name]) for name in need})
    for name in ("zt_ohm", "f3db_mhz", "vocm_v"):
        assert figures["reduced"][name] == pytest.approx(figures["full"][name], rel=1e-3), name
    assert figures["reduced"]["peaking_db"] == pytest.approx(figures["full"]["peaking_db"], abs=0.01)


def test_wire_moved_to_the_other_feedback_chain_is_refused():
    # the review's case on the real netlist: a wire resistor taken from one Rf chain's inner net
    # to the other's. klayout-pex numbers its nets in the order it meets the shapes, so the two
    # nets are found through the reconciled names.
    raw = (ROOT / "build" / "pex" / "tia_feedback.run" / "tia_feedback.spice").read_text()
    schematic = (ROOT / "build" / "netlist" / "tia_feedback.spice").read_text()
    reconciled = kpex.reconcile(raw, "tia_feedback", schematic)
    named = dict(re.findall(r"^(Rred_\d+) (\S+) ", reconciled, re.M))
    lines = {match.group(1): match for match in re.finditer(r"^(Rred_\d+) (\S+) (.*)$", raw, re.M)}
    wire = next((name for name, net in named.items() if net == "rfp2"), None)
    other = next((name for name, net in named.items() if net == "rfn2"), None)
    assert wire and other, "run make pex; no wire resistor on rfp2 and rfn2"
    line = lines[wire]
    moved = raw.replace(line.group(0), f"{wire} {lines[other].group(2)} {line.group(3)}")
    with pytest.raises(kpex.KpexError, match=f"{wire} joins the nets rf"):
        kpex.reconcile(moved, "tia_feedback", schematic)


INNER = ["pb", "xbias_nb", "xbias_nx", "xbias_ns", "xbias_rs1", "xbias_su",
         "xfeedback_rfp1", "xfeedback_rfp2", "xfeedback_rfp3", "xfeedback_rfn1", "xfeedback_rfn2", "xfeedback_rfn3"]


def inner_voltages(netlist, folder, flat):
    probes = [name if flat or "_" not in name else name.replace("_", ".", 1) for name in INNER]
    deck = "\n".join([
        "* inner nets of the TIA at its operating point",
        spice.header(bench.corners()["tt"]),
        f".include {netlist}",
        "xdut inp inn outp outn vdd 0 tia",
        "vdd vdd 0 dc {vdd}",
        ".control", "op",
        *[f"let {name} = v(xdut.{probe})" for name, probe in zip(INNER, probes)],
        *[f"print {name}" for name in INNER],
        ".endc", ".end", ""])
    output = spice.run(deck, folder)
    return {name: spice.value(output, name) for name in INNER}


def test_named_inner_nets_sit_where_the_schematic_has_them(tmp_path):
    # A bias net given another's name shows here: nb sits 0.27 V below nx, and rs1 48 mV below
    # ns. The feedback's inner nets carry no current at DC, so a swap among them is not seen.
    schematic = inner_voltages(ROOT / "build" / "netlist" / "tia.spice", tmp_path / "schematic", flat=False)
    extracted = inner_voltages(ROOT / "build" / "pex" / "tia.spice", tmp_path / "extracted", flat=True)
    print({name: (round(schematic[name], 4), round(extracted[name], 4)) for name in INNER})
    for name in INNER:
        assert extracted[name] == pytest.approx(schematic[name], abs=0.02), name
