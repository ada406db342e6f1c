import subprocess
import sys

import pytest

from rhomatch.netlist import NetlistError, check_subckt


PORTS = {
    "tia_feedback": ["inp", "inn", "outp", "outn", "vss"],
    "tia_input_pair": ["inp", "inn", "outp", "outn", "vss"],
    "tia_load_mirror": ["pb", "outp", "outn", "vdd"],
    "tia_bias": ["pb", "vdd", "vss"],
    "tia": ["inp", "inn", "outp", "outn", "vdd", "vss"],
}


def test_every_lvs_netlist_holds_its_subckt(root):
    netlists = sorted((root / "build" / "netlist").glob("*.spice"))
    assert netlists, "build/netlist is empty; run make first"
    assert set(PORTS) <= {netlist.stem for netlist in netlists}, "run make netlist"
    for netlist in netlists:
        assert check_subckt(netlist), f"{netlist.name} has no ports"


@pytest.mark.parametrize("cell", PORTS)
def test_ports(root, cell):
    assert check_subckt(root / "build" / "netlist" / f"{cell}.spice") == PORTS[cell]


def test_commented_subckt_fails(root):
    with pytest.raises(NetlistError, match="commented out"):
        check_subckt(root / "tests" / "cases" / "commented_subckt.spice")


def test_subckt_of_another_cell_fails(root):
    with pytest.raises(NetlistError, match="no .subckt other_subckt"):
        check_subckt(root / "tests" / "cases" / "other_subckt.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        check_subckt(tmp_path / "absent.spice")


def test_committed_schematic_is_the_generated_one(root, tmp_path):
    out = tmp_path / "tia_feedback.sch"
    subprocess.run([sys.executable, str(root / "xschem" / "tia_feedback_sch.py"), str(out)],
                   check=True)
    assert out.read_text() == (root / "xschem" / "tia_feedback.sch").read_text()
