# Every via stack of the library from each metal to each higher one, with one or two cuts each
# way, set far apart. Prints a line a stack: bottom top columns rows x y.
# Run: klayout -zz -r tests/cases/via_stacks.py -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import route  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402

SPACE = 6.0

kit = Kit("via_stacks")
pairs = [(bottom, top) for k, bottom in enumerate(route.METALS) for top in route.METALS[k + 1:]]
for row, (bottom, top) in enumerate(pairs):
    for column, (columns, rows) in enumerate(((1, 1), (1, 2), (2, 1), (2, 2))):
        x, y = column * SPACE, row * SPACE
        route.via(kit, bottom, top, x, y, columns=columns, rows=rows)
        print(bottom, top, columns, rows, x, y)
kit.write(globals()["out"])
