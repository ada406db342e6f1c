"""The LEF abstracts of the TIA and the example block, and the blocks that rhomatch.lef refuses."""

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from rhomatch.kit import layer_number
from rhomatch.lef import LefError, write
from rhomatch.netlist import check_subckt

GDS = ROOT / "build" / "gds" / "tia.gds"
NETLIST = ROOT / "build" / "netlist" / "tia.spice"
EXAMPLE_GDS = ROOT / "build" / "example" / "matched_block.gds"
EXAMPLE_NETLIST = ROOT / "examples" / "matched_block.spice"
EXAMPLE_LEF = ROOT / "build" / "lef" / "matched_block.lef"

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


def ports_of(text):
    """PIN name -> list of its PORTs, each a list of (layer, RECT coordinates)."""
    ports, pin, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
            ports[pin] = []
        elif words[:1] == ["OBS"]:
            pin = None
        elif words[:1] == ["PORT"]:
            ports[pin].append([])
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and pin:
            ports[pin][-1].append((layer, tuple(float(word) for word in words[1:5])))
    return ports


def outline_of(text):
    """(ORIGIN, FOREIGN point, SIZE) of the macro."""
    numbers = {}
    for key in ("ORIGIN", "SIZE"):
        numbers[key] = tuple(float(word) for word in re.search(rf"^  {key} (\S+) (?:BY )?(\S+) ;", text, re.M).groups())
    numbers["FOREIGN"] = tuple(float(word) for word in re.search(r"^  FOREIGN \S+ (\S+) (\S+) ;", text, re.M).groups())
    return numbers["ORIGIN"], numbers["FOREIGN"], numbers["SIZE"]


def boundaries_in(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer_number("prBoundary"))
    assert index is not None, f"{gds} has no prBoundary layer"
    return [shape.dbbox() for shape in layout.cell(cell).shapes(index).each()]


@pytest.fixture(scope="module")
def tia_lef(tmp_path_factory):
    out = tmp_path_factory.mktemp("lef") / "tia.lef"
    return write(GDS, "tia", out, NETLIST, power=["vdd"], ground=["vss"], single=["vdd", "vss"])


def block(case, tmp_path, netlist_text=BLOCK_NETLIST):
    """GDS and netlist of the case script's block."""
    gds, netlist = tmp_path / f"{case}.gds", tmp_path / "block.spice"
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "lef_cells.py"),
               "-rd", f"case={case}", "-rd", f"out={gds}"]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=kit))
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    netlist.write_text(netlist_text)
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


def test_tia_size_is_its_prboundary(tia_lef):
    [box] = boundaries_in(GDS, "tia")
    origin, foreign, size = outline_of(tia_lef)
    assert origin == (round(-box.left, 3), round(-box.bottom, 3))
    assert foreign == (round(box.left, 3), round(box.bottom, 3))
    assert size == (round(box.width(), 3), round(box.height(), 3))


# the example block, with a vss pin in each of its three parts that tap the substrate

@pytest.fixture(scope="module")
def example_lef():
    if not EXAMPLE_LEF.is_file():
        pytest.fail(f"{EXAMPLE_LEF} is not built; run make lef")
    return EXAMPLE_LEF.read_text()


def test_example_vss_is_one_pin_with_a_port_for_each_part(example_lef):
    ports = ports_of(example_lef)
    assert len(ports["vss"]) == 3
    assert all(len(port) == 1 and port[0][0] == "Metal1" for port in ports["vss"])
    assert len(ports["vdd"]) == 1
    assert "USE GROUND" in example_lef.split("PIN vss")[1].split("END vss")[0]


def test_example_pins_carry_the_schematic_directions(example_lef):
    directions = dict(re.findall(r"PIN (\w+)\n    DIRECTION (\w+)", example_lef))
    assert [name for name, kind in directions.items() if kind == "INPUT"] == ["ga", "gb", "mg"]
    assert [name for name, kind in directions.items() if kind == "OUTPUT"] == ["da", "db", "mout"]
    assert list(directions) == check_subckt(EXAMPLE_NETLIST)


def test_example_size_is_its_prboundary(example_lef):
    [box] = boundaries_in(EXAMPLE_GDS, "matched_block")
    assert outline_of(example_lef)[2] == (round(box.width(), 3), round(box.height(), 3))


def test_example_committed_lef_is_the_one_written_now(tmp_path):
    text = write(EXAMPLE_GDS, "matched_block", tmp_path / "matched_block.lef", EXAMPLE_NETLIST,
                 power=["vdd"], ground=["vss"])
    assert (ROOT / "lef" / "matched_block.lef").read_text() == text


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
    # without a prBoundary the outline is the bounding box
    assert outline_of(text) == ((0.0, 0.0), (0.0, 0.0), (6.0, 4.0))


def test_supply_of_two_shapes_is_one_pin_with_two_ports(tmp_path):
    gds, netlist = block("vdd_twice", tmp_path)
    text = write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    ports = ports_of(text)
    assert list(ports) == ["a", "y", "vdd", "vss"]
    assert ports["vdd"] == [[("Metal5", (0.0, 3.0, 1.0, 4.0))], [("Metal5", (2.5, 3.0, 3.5, 4.0))]]
    assert text.count("PIN vdd") == 1


def test_single_supply_of_two_shapes_is_refused_on_the_command_line(tmp_path):
    gds, netlist = block("vdd_twice", tmp_path)
    out = tmp_path / "block.lef"
    command = [sys.executable, "-m", "rhomatch.lef", str(gds), "block", str(out), "--netlist", str(netlist),
               "--power", "vdd", "--ground", "vss", "--single", "vss", "--single", "vdd"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "supply vdd must be exactly one pin shape" in result.stderr
    assert "Metal5 (0, 3; 1, 4); Metal5 (2.5, 3; 3.5, 4)" in result.stderr
    assert not out.exists()

    result = subprocess.run(command[:-4], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(ports_of(out.read_text())["vdd"]) == 2


def test_prboundary_gives_size_origin_and_foreign(tmp_path):
    gds, netlist = block("boundary", tmp_path)
    text = write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    assert outline_of(text) == ((1.0, 0.5), (-1.0, -0.5), (7.0, 5.5))


def test_drawn_boundary_is_one_shape_around_everything(tmp_path):
    gds, netlist = block("kit_boundary", tmp_path)
    [box] = boundaries_in(gds, "block")
    assert box.left < 0 and box.bottom < 0 and box.right > 6 and box.top > 4
    text = write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    assert outline_of(text)[2] == (round(box.width(), 3), round(box.height(), 3))


def test_netlist_without_directions_is_refused(tmp_path):
    undirected = "\n".join(line for line in BLOCK_NETLIST.splitlines() if "PININFO" not in line) + "\n"
    gds, netlist = block("clean", tmp_path, undirected)
    with pytest.raises(LefError, match=r".subckt block gives no direction for a, y, vdd, vss"):
        write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    assert not (tmp_path / "block.lef").exists()


@pytest.mark.parametrize("content", [b"not a GDS stream\n" * 8, "half"])
def test_garbled_gds_is_refused(content, tmp_path):
    gds, netlist = block("clean", tmp_path)
    whole = gds.read_bytes()
    gds.write_bytes(whole[:len(whole) // 2] if content == "half" else content)
    with pytest.raises(LefError, match="can't be read"):
        write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"])
    assert not (tmp_path / "block.lef").exists()


@pytest.mark.parametrize("case, message, single", [
    ("no_pins", "has no pins", []),
    ("vdd_twice", r"supply vdd must be exactly one pin shape.*found 2: Metal5 \(0, 3; 1, 4\); "
                  r"Metal5 \(2.5, 3; 3.5, 4\)", ["vdd"]),
    ("clean", "port z is not a port of .subckt block", ["z"]),
    ("unpinned", r"ports y of .subckt block have no pin .*y labelled at Metal2 \(5.75, 2.25\)", []),
    ("y_missing", r"ports y of .subckt block have no pin in cell block of \S+$", []),
    ("stranger", "pins z of cell block are not ports", []),
    ("boundary_short", r"shapes outside its prBoundary \(-1, -0.5; 5.995, 5\): "
                       r"Metal1 \(5.995, 0; 6, 0.5\); Metal2 \(5.995, 1; 6, 2.5\); "
                       r"Metal2.pin \(5.995, 2; 6, 2.5\)$", []),
    ("boundary_twice", r"2 prBoundary shapes, and its SIZE needs one: prBoundary \(-1, -0.5; 6, 5\); "
                       r"prBoundary.boundary \(-1, -0.5; 6.5, 5\)", []),
    ("boundary_bent", r"the prBoundary of cell block is no rectangle", []),
])
def test_block_is_refused(case, message, single, tmp_path):
    gds, netlist = block(case, tmp_path)
    with pytest.raises(LefError, match=message):
        write(gds, "block", tmp_path / "block.lef", netlist, power=["vdd"], ground=["vss"], single=single)
    assert not (tmp_path / "block.lef").exists()
