"""Rf and the capacitances of tia_feedback at tt, on its schematic and its extractions.

Run after make pex. Magic's netlist, if wanted, comes from signoff:
    signoff extract -D pex= signoff/tia.toml tia_feedback --to build/probes/magic
    build/venv/bin/python probes/feedback_ac.py [build/probes/magic/tia_feedback.spice]
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tia import extraction  # noqa: E402

views = {"schematic": ROOT / "build" / "netlist" / "tia_feedback.spice",
         "klayout-pex": ROOT / "build" / "pex" / "tia_feedback.spice"}
if len(sys.argv) > 1:
    views["Magic"] = Path(sys.argv[1])

folder = ROOT / "build" / "probes" / "feedback_ac"
found = {view: extraction.figures(netlist, folder / view) for view, netlist in views.items()}
print(f"{'figure':<10}" + "".join(f"{view:>14}" for view in views))
for name in extraction.TOLERANCE:
    print(f"{name:<10}" + "".join(f"{found[view][name]:14.2f}" for view in views))
