# One interleaved NMOS row in a width limit. Run: klayout -zz -r tests/cases/mos_row_width.py -rd most=UM -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch.kit import Kit  # noqa: E402
from rhomatch.mos import MosRow  # noqa: E402

kit = Kit("mos_row_width")
MosRow(kit, "nmos", list("DABBAD"), 5.0, 0.13, 2, 0.7, most_width=float(globals()["most"]))
kit.write(globals()["out"])
