"""Wiring capacitance of the halves' nets in signoff's extraction of the TIA and its sub-cells.

Run after signoff run: build/venv/bin/python probes/net_wiring.py [FOLDER of extracted netlists]
Prints fF per net, and each netlist's total beside signoff's CELL.wiring_fF from report.json.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhomatch.spice import capacitance_by_net  # noqa: E402

NETS = ("inp", "inn", "outp", "outn")
CELLS = ("tia", "tia_input_pair", "tia_load_mirror", "tia_feedback")

folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "tia" / "netlists"
report = json.loads((folder.parent / "report.json").read_text())["figures"]
print(f"{'cell':<16}" + "".join(f"{net:>8}" for net in NETS) + f"{'total':>10}{'signoff':>10}")
for cell in CELLS:
    by_net = capacitance_by_net(folder / f"{cell}.spice")
    row = "".join(f"{by_net[net]:8.2f}" if net in by_net else f"{'':>8}" for net in NETS)
    print(f"{cell:<16}{row}{by_net[None]:10.2f}{report[f'{cell}.wiring_fF']:10.2f}")
