# The review's 1:3 resistor row D B A B B B B A B D, 2 um by 8 um units 1 um apart, in a
# sub-cell. With -rd naive=1 each group's links are drawn straight on Metal2 at the heads, as a
# first script would; otherwise the library routes the chains. Prints the row's box.
# Run: klayout -zz -r tests/cases/series_links.py [-rd naive=1] -rd out=FILE
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard, route  # noqa: E402
from rhomatch.kit import Kit  # noqa: E402
from rhomatch.patterns import series_chain  # noqa: E402
from rhomatch.resistor import ResistorRow  # noqa: E402

kit = Kit("series_links")
part = kit.cell("resistors")
res = ResistorRow(kit, list("DBABBBBABD"), 2.0, 8.0, 1.0, cell=part)
if globals().get("naive") == "1":
    for group in "AB":
        for a, b, side in series_chain(res.sequence, group)[1]:
            for place in (a, b):
                route.via(kit, "Metal1", "Metal2", res.units[place].x, res.pad_y(side), 4, 1, part)
            y = res.pad_y(side)
            route.strap(kit, "Metal2", (res.units[a].x, y), (res.units[b].x, y), 0.5, part)
else:
    series = res.route_series()
    for group, chain in sorted(series.chains.items()):
        print(f"chain_{group}={','.join(map(str, chain.units))} "
              f"ends_{group}={chain.start.layer}:{chain.start.unit},{chain.end.layer}:{chain.end.unit}")
# the rail in the top cell, so that the sub-cell holds the row alone
kit.place(part, -5.0, 7.0)
rail = guard.strip(kit, "ptap1", res.left - 5.0, res.bottom + 3.0, res.right - 5.0, res.bottom + 3.6)
res.tie_dummies(rail.center().y - 7.0)
for name, box in (("bbox", res.bbox), ("cell_bbox", part.dbbox())):
    print(f"{name}={box.left:.3f},{box.bottom:.3f},{box.right:.3f},{box.top:.3f}")
kit.write(globals()["out"])
