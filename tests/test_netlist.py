import subprocess
import sys

import pytest

from rhomatch.netlist import NetlistError, check_subckt


def test_every_lvs_netlist_holds_its_subckt(root):
    netlists = sorted((root / "build" / "netlist").glob("*.spice"))
    assert netlists, "build/netlist is empty; run make first"
    for netlist in netlists:
        assert check_subckt(netlist), f"{netlist.name} has no ports"


def test_feedback_ports(root):
    ports = check_subckt(root / "build" / "netlist" / "tia_feedback.spice")
    assert ports == ["inp", "inn", "outp", "outn", "vss"]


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
