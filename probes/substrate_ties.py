"""Systematic offset with the substrate ties kept as the kit's 262.8 ohm resistors, not wires.

Run after make pex, here and in a copy with a fault patched and built (make gds build/pex/tia.spice):
    build/venv/bin/python probes/substrate_ties.py COPY
Prints vod_abs_mv of the offset bench at ff_hot and tt for both, each with the ties as
rhomatch.kpex reads them (wires) and kept as resistors to one substrate node.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhomatch import kpex  # noqa: E402
from tia import bench  # noqa: E402

copy = Path(sys.argv[1])
folder = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "probes" / "substrate_ties"


# ptap1 stays a device, sub! becomes a node of its own, and the nets keep klayout-pex's
# numbers, which the offset bench does not probe
def resistive_ties(raw, schematic):
    saved = kpex.TIES, kpex.match_nets, kpex.rename
    plain = kpex.rename
    kpex.TIES = ("ntap1",)
    kpex.match_nets = lambda layout, wanted, ports: {}
    kpex.rename = lambda nodes, node: "substrate" if nodes.find(node) == kpex.SUBSTRATE else plain(nodes, node)
    try:
        return kpex.reconcile(raw, "tia", schematic)
    finally:
        kpex.TIES, kpex.match_nets, kpex.rename = saved


for name, root in (("tree", ROOT), ("copy", copy)):
    schematic = (root / "build" / "netlist" / "tia.spice").read_text()
    raw = (root / "build" / "pex" / "tia.run" / "tia.spice").read_text()
    kept = folder / f"{name}_ties.spice"
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(resistive_ties(raw, schematic))
    for corner in ("ff_hot", "tt"):
        for ties, netlist in (("wires", root / "build" / "pex" / "tia.spice"), ("resistors", kept)):
            values = bench.run("offset", corner, netlist, folder / f"{name}_{ties}_{corner}",
                               need=("vod_abs_mv",))
            print(f"{name:5} {corner:7} ties as {ties:9} {values['vod_abs_mv']:.4f} mV")
