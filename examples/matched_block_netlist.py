"""Types out examples/matched_block.spice, the schematic of the example block, unit by unit as
examples/matched_block.py draws it. Run: python3 examples/matched_block_netlist.py [FILE]"""

import sys
from pathlib import Path

PORTS = ("ra_p ra_n rb_p rb_n ga da gb db mg mout ca_top ca_bottom cb_top cb_bottom vdd vss")

# directions for the LEF: the gates and the mirror's diode take a signal, the drains give one,
# and the passives and supplies take either
INPUTS = ("ga", "gb", "mg")
OUTPUTS = ("da", "db", "mout")

RPPD = "rppd w=2e-6 l=8e-6 m=1 b=0"
NMOS = "sg13_lv_nmos w=4e-6 l=0.5e-6 ng=2 m=1"
PMOS = "sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1 m=1"
CMIM = "cap_cmim w=5e-6 l=5e-6 m=1"


def chain(name, start, end, units):
    """Series rppd units from start to end, each with its body on vss."""
    nodes = [start] + [f"{name}_{k}" for k in range(1, units)] + [end]
    return [f"X{name.upper()}{k + 1} {a} {b} vss {RPPD}" for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def direction(port):
    return "I" if port in INPUTS else "O" if port in OUTPUTS else "B"


def repeat(prefix, units, terminals, model):
    return [f"X{prefix}{k + 1} {terminals} {model}" for k in range(units)]


def netlist():
    lines = ["* matched_block: typed out by examples/matched_block_netlist.py; do not edit",
             f".subckt matched_block {PORTS}",
             "*.PININFO " + " ".join(f"{port}:{direction(port)}" for port in PORTS.split()),
             "* 1:3 rppd pair, dummies shorted to vss"]
    lines += chain("ra", "ra_p", "ra_n", 2) + chain("rb", "rb_p", "rb_n", 6)
    lines += repeat("RD", 2, "vss vss vss", RPPD)
    lines += ["* nmos pair, dummies on vss"]
    lines += repeat("MA", 2, "da ga vss vss", NMOS) + repeat("MB", 2, "db gb vss vss", NMOS)
    lines += repeat("MD", 2, "vss vss vss vss", NMOS)
    lines += ["* 1:4 pmos mirror, dummies on vdd"]
    lines += repeat("MMA", 1, "mg mg vdd vdd", PMOS) + repeat("MMB", 4, "mout mg vdd vdd", PMOS)
    lines += repeat("MMD", 2, "vdd vdd vdd vdd", PMOS)
    lines += ["* 1:2 cap_cmim pair, top plate first, dummies on vss"]
    lines += repeat("CA", 2, "ca_top ca_bottom", CMIM) + repeat("CB", 4, "cb_top cb_bottom", CMIM)
    lines += repeat("CD", 2, "vss vss", CMIM)
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("matched_block.spice")
    out.write_text(netlist())
