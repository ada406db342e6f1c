import os
import subprocess

import pytest

from rhomatch import guard
from rhomatch.kit import rule
from rhomatch.mos import MosError, MosRow, check_unit
from rhomatch.patterns import PatternError

from conftest import ROOT

# six units of 5 um in 2 fingers: 1.32 um of active each, 0.7 um apart
ROW_SPAN = 6 * 1.32 + 5 * 0.7


def test_least_unit_is_taken():
    check_unit("nmos", rule("Act_a"), rule("Gat_a"), 1)
    check_unit("pmos", 26.0, 0.3, 4)


@pytest.mark.parametrize("device, width, length, fingers, message", [
    ("nfet", 5.0, 0.13, 2, "no MOS device"),
    ("nmos", 5.0, 0.13, 0, "whole number of fingers"),
    ("nmos", 5.0, 0.13, 2.0, "whole number of fingers"),
    ("nmos", 2 * rule("Act_a") - 0.01, 0.13, 2, "under the kit's"),
    ("nmos", 5.005, 0.13, 2, "off the"),
    ("pmos", 5.0, rule("Gat_a") - 0.005, 1, "gate length"),
])
def test_unit_the_kit_cannot_draw_is_refused(device, width, length, fingers, message):
    with pytest.raises(MosError, match=message):
        check_unit(device, width, length, fingers)


def test_row_without_dummies_is_refused():
    with pytest.raises(PatternError, match="missing dummy"):
        MosRow(None, "nmos", list("ABBA"), 5.0, 0.13, 2, 0.7)


def test_row_with_shifted_groups_is_refused():
    with pytest.raises(PatternError, match="do not share a centroid"):
        MosRow(None, "nmos", list("DAABBD"), 5.0, 0.13, 2, 0.7)


def test_tight_gap_is_refused():
    with pytest.raises(MosError, match="gate bars"):
        MosRow(None, "nmos", list("DABBAD"), 5.0, 0.13, 2, rule("Act_b"))


@pytest.mark.parametrize("kind, box, message", [
    ("ntap2", (0, 0, 5, 5), "no guard ring"),
    ("ptap1", (0, 0, 0, 5), "empty region"),
    ("ntap1", (0, 5, 5, 5), "empty region"),
])
def test_ring_the_library_cannot_draw_is_refused(kind, box, message):
    with pytest.raises(guard.GuardError, match=message):
        guard.ring(None, kind, *box)


def run_case(script, out, **values):
    """A case script of tests/cases under klayout -zz, with its -rd values and out."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    env = dict(os.environ, KLAYOUT_PATH=kit)
    command = ["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / script), "-rd", f"out={out}"]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def row_in(most, tmp_path):
    out = tmp_path / "row.gds"
    return run_case("mos_row_width.py", out, most=most), out


def test_row_that_just_fits_is_drawn(tmp_path):
    result, out = row_in(round(ROW_SPAN, 3), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert out.is_file()


def test_row_wider_than_its_cell_is_refused(tmp_path):
    result, out = row_in(round(ROW_SPAN - 0.005, 3), tmp_path)
    assert result.returncode != 0
    assert "wider than" in result.stdout + result.stderr
    assert not out.exists()


# source and drain tracks across the active area, or under a row too short for them

def tracks_of(width, tmp_path):
    out = tmp_path / "tracks.gds"
    result = run_case("mos_row_tracks.py", out, w=width)
    assert result.returncode == 0 and out.is_file(), result.stdout + result.stderr
    words = dict(item.split("=") for item in result.stdout.split())
    return words["fits"] == "True", float(words["track_bottom"]), float(words["ring_inner_bottom"])


# three tracks of the least Metal2 width with 0.3 um between them need 1.5 um of active area
@pytest.mark.parametrize("width, fits", [(1.5, True), (1.49, False)])
def test_tracks_go_under_a_row_just_too_short(width, fits, tmp_path):
    across, track_bottom, ring_bottom = tracks_of(width, tmp_path)
    assert across is fits
    # the ring keeps every track inside, under the row too
    assert ring_bottom < track_bottom


# least gaps and clearances from the kit's rules

def test_least_gap_follows_the_device_and_the_pcell_s_implant():
    from rhomatch.mos import least_gap
    assert least_gap("nmos") == pytest.approx(rule("Act_b") + 0.4)
    assert least_gap("pmos") == pytest.approx(2 * rule("pSD_c") + rule("pSD_b"))
    # a wider implant moves the pmos gap, a narrower one leaves the gate bars' need
    assert least_gap("pmos", implant=0.2) == pytest.approx(0.71)
    assert least_gap("pmos", implant=0.1) == pytest.approx(0.61)
    with pytest.raises(MosError, match="no MOS device 'nfet'"):
        least_gap("nfet")


def test_pmos_gap_refusal_names_its_own_value():
    with pytest.raises(MosError, match=r"pmos units .*\(pSD\.b\); the least gap is 0\.67 um"):
        MosRow(None, "pmos", list("DABBAD"), 4.0, 0.5, 2, 0.61)


@pytest.mark.parametrize("kind, device, least", [
    ("ptap1", "nmos", 0.21), ("ntap1", "pmos", 0.24), ("ntap1", "nmos", 0.55), ("ptap1", "pmos", 0.55),
])
def test_least_clearance_of_each_ring_and_device(kind, device, least):
    assert guard.least_clearance(kind, device) == pytest.approx(least)


@pytest.mark.parametrize("rules, least", [
    # the side's pSD.d sets it, then the pSD.j below the gates, then Act.b
    ({"pSD_d": 0.4, "pSD_j": 0.3, "Act_b": 0.21}, 0.43),
    ({"pSD_d": 0.18, "pSD_j": 0.6, "Act_b": 0.21}, 0.45),
    ({"pSD_d": 0.18, "pSD_j": 0.3, "Act_b": 0.5}, 0.5),
])
def test_least_clearance_takes_whichever_rule_needs_most(monkeypatch, rules, least):
    kit_rules = {name: rule(name) for name in ("pSD_c1", "NW_e", "pSD_c", "pSD_i", "NW_c", "M1_b", "grid")}
    monkeypatch.setattr(guard, "rule", lambda name: dict(kit_rules, **rules)[name])
    assert guard.least_clearance("ptap1", "nmos") == pytest.approx(least)


@pytest.mark.parametrize("kind, device, message", [
    ("ntap2", "nmos", "no guard ring"), ("ptap1", "nfet", "no MOS device"),
])
def test_least_clearance_of_an_unknown_ring_or_device_is_refused(kind, device, message):
    with pytest.raises(guard.GuardError, match=message):
        guard.least_clearance(kind, device)
