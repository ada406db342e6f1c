"""The TIA's LEF abstract, and the blocks that rhomatch.lef refuses."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from rhomatch.lef import LefError, write
from rhomatch.netlist import check_subckt

GDS = ROOT / "build" / "gds" / "tia.gds"
NETLIST = ROOT / "build" / "netlist" / "tia.spice"

BLOCK_NETLIST = """* block for the LEF writer
.subckt block a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
R1 a y 1k
.ends
"""


def shapes_of(text):
    """PIN name (or OBS) -> list of (layer, RECT coordinates), in the order written."""
    shapes, section, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] or words[:1] == ["OBS"]:
            section = words[-1]
            shapes[section] = []
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            shapes[section].append((layer, tuple(float(word) for word in words[1:5])))
    return shapes


@pytest.fixture(scope="module")
def tia_lef(tmp_path_factory):
    out = tmp_path_factory.mktemp("lef") / "tia.lef"
    return write(GDS, "tia", out, NETLIST, power=["vdd"], ground=["vss"])


def block(case, tmp_path):
    """GDS and netlist of the case script's block."""
    gds, netlist = tmp_path / f"{case}.gds", tmp_path / "block.spice"
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "lef_cells.py"),
               "-rd", f"case={case}", "-rd", f"out={gds}"]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=kit))
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    netlist.write_text(BLOCK_NETLIST)
    return gds, netlist


# the TIA

def test_pins_are_the_ports_in_order(tia_lef):
    pins = [name for name in shapes_of(tia_lef) if name != "OBS"]
    assert pins == check_subckt(NETLIST)


def test_each_supply_is_one_rect_at_its_star_point(tia_lef):
    shapes = shapes_of(tia_lef)
    assert [layer for layer, _ in shapes["vdd"]] == ["Metal5"]
    assert [layer for layer, _ in shapes["vss"]] == ["Metal4"]


def test_no_obstruction_covers_a_pin_of_its_layer(tia_lef):
    shapes = shapes_of(tia_lef)
    obstructions = shapes.pop("OBS")
    for pin, rects in shapes.items():
        for layer, (left, bottom, right, top) in rects:
            for on, (x1, y1, x2, y2) in obstructions:
                assert on != layer or min(right, x2) <= max(left, x1) or min(top, y2) <= max(bottom, y1), \
                    (pin, layer, (x1, y1, x2, y2))


def test_committed_lef_is_the_one_written_now(tia_lef):
    assert (ROOT / "lef" / "tia.lef").read_text() == tia_lef


# refusals

def test_missing_gds_fails_on_the_command_line(tmp_path):
    out = tmp_path / "tia.lef"
    command = [sys.executable, "-m", "rhomatch.lef", str(tmp_path / "none.gds"), "tia", str(out),
               "--netlist", str(NETLIST), "--power", "vdd", "--ground", "vss"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.gds is missing" in result.stderr
    assert not out.exists()


def test_block_with_its_pins_is_written(tmp_path):
    gds, netlist = block("clean", tmp_path)
    text = write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    assert [name for name in shapes_of(text) if name != "OBS"] == ["a", "y", "vdd", "vss"]


@pytest.mark.parametrize("case, message", [
    ("no_pins", "has no pins"),
    ("vdd_twice", r"supply vdd must be exactly one pin shape.*found 2: Metal5 \(0, 3; 1, 4\); "
                  r"Metal5 \(2.5, 3; 3.5, 4\)"),
    ("unpinned", r"ports y of .subckt block have no pin .*y labelled at Metal2 \(5.75, 2.25\)"),
    ("stranger", "pins z of cell block are not ports"),
])
def test_block_is_refused(case, message, tmp_path):
    gds, netlist = block(case, tmp_path)
    with pytest.raises(LefError, match=message):
        write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    assert not (tmp_path / "block.lef").exists()
