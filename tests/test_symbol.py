"""The TIA symbol's port order as a testbench sees it (tia.views)."""

import shutil
import subprocess
import tomllib

import pytest

from tia import views

TESTBENCH = "tests/cases/tia_symbol_tb.sch"
SWAPPED = "tests/cases/symbol_pins_swapped.patch"


def port_table(root):
    data = tomllib.loads((root / "signoff" / "tia.toml").read_text())
    return next(cell["ports"].split() for cell in data["cell"] if cell["name"] == "tia")


@pytest.fixture
def cell_netlist(root, tmp_path):
    path = tmp_path / "cell" / "tia.spice"
    path.parent.mkdir()
    path.write_text(f".subckt tia {' '.join(port_table(root))}\n.ends\n")
    return path


# the committed symbol

def test_testbench_wires_the_subckt_ports_in_table_order(root, tmp_path):
    deck = views.netlist(root / TESTBENCH, tmp_path / "tia_symbol_tb.spice")
    assert f"sym_path: {root / 'xschem' / 'tia.sym'}" in deck.read_text()
    ports = views.check_port_order(deck, root / "build" / "netlist" / "tia.spice")
    assert views.instance_nets(deck) == ports
    assert ports == port_table(root)


# deliberate test bug

def test_swapped_pins_in_a_copy_of_the_symbol_are_caught(root, tmp_path):
    patch = root / SWAPPED
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch} must say what it is"
    copy = tmp_path / "xschem"
    shutil.copytree(root / "xschem", copy, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout + result.stderr

    deck = views.netlist(root / TESTBENCH, tmp_path / "swapped.spice", folder=copy)
    assert f"sym_path: {copy / 'tia.sym'}" in deck.read_text()
    with pytest.raises(views.ViewError) as caught:
        views.check_port_order(deck, root / "build" / "netlist" / "tia.spice")
    message = str(caught.value)
    table = " ".join(port_table(root))
    assert f"wires tia as {table.replace('outp outn', 'outn outp')}," in message
    assert f".subckt tia {table}" in message


# refusals

def test_missing_testbench_netlist_fails(tmp_path, cell_netlist):
    absent = tmp_path / "absent.spice"
    with pytest.raises(views.ViewError, match=f"testbench netlist {absent} is missing"):
        views.check_port_order(absent, cell_netlist)


def test_testbench_netlist_without_tia_fails(tmp_path, cell_netlist):
    deck = tmp_path / "no_dut.spice"
    deck.write_text("** sch_path: no_dut.sch\nxbias pb vdd vss tia_bias\nv1 vdd 0 1.2\n.end\n")
    with pytest.raises(views.ViewError, match="holds no instance of tia"):
        views.check_port_order(deck, cell_netlist)


def test_commented_instance_is_not_read(tmp_path, cell_netlist):
    deck = tmp_path / "commented.spice"
    deck.write_text("*xdut inp inn outp outn vdd vss tia\n.end\n")
    with pytest.raises(views.ViewError, match="holds no instance of tia"):
        views.check_port_order(deck, cell_netlist)


def test_two_instances_of_tia_fail(tmp_path, cell_netlist):
    deck = tmp_path / "two.spice"
    deck.write_text("xa inp inn outp outn vdd vss tia\nxb inp inn outp outn vdd vss tia\n")
    with pytest.raises(views.ViewError, match="2 instances of tia"):
        views.check_port_order(deck, cell_netlist)


def test_continued_instance_line_is_joined(root, tmp_path, cell_netlist):
    deck = tmp_path / "continued.spice"
    deck.write_text("xdut inp inn outp\n+ outn vdd vss tia\n")
    assert views.check_port_order(deck, cell_netlist) == port_table(root)


def test_unreadable_testbench_netlist_fails(tmp_path, cell_netlist):
    deck = tmp_path / "garbled.spice"
    deck.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(views.ViewError, match="can't be read"):
        views.check_port_order(deck, cell_netlist)


def test_missing_cell_netlist_fails(tmp_path):
    deck = tmp_path / "tb.spice"
    deck.write_text("xdut inp inn outp outn vdd vss tia\n")
    with pytest.raises(views.ViewError, match="is missing"):
        views.check_port_order(deck, tmp_path / "tia.spice")


def test_cell_netlist_without_subckt_fails(tmp_path):
    deck = tmp_path / "tb.spice"
    deck.write_text("xdut inp inn outp outn vdd vss tia\n")
    cell = tmp_path / "cell" / "tia.spice"
    cell.parent.mkdir()
    cell.write_text(".subckt tia_bias pb vdd vss\n.ends\n")
    with pytest.raises(views.ViewError, match="holds no .subckt tia"):
        views.check_port_order(deck, cell)
