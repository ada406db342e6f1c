# Every finger width from the kit's least to 0.5 um in 5 nm steps, nmos and pmos, in units of one
# and of four fingers, with the source and drain tracks under the row and across it, each row of
# D A B B A D in its ring in a sub-cell of its own. Prints a line for each row, drawn or refused.
# Run: klayout -zz -r tests/cases/mos_sweep.py -rd out=FILE [-rd devices=nmos,pmos]
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from rhomatch import guard, mos  # noqa: E402
from rhomatch.kit import Kit, rule, snap  # noqa: E402
from rhomatch.mos import MosError, MosRow  # noqa: E402

LENGTH = 0.13
SPACE = 3.5          # between the rings, past NBL.c between their buried layers
ACROSS = 30          # rows side by side before the next line
RINGS = {"nmos": "ptap1", "pmos": "ntap1"}

kit = Kit("mos_sweep")
devices = str(globals().get("devices", "nmos,pmos")).split(",")
steps = round((0.5 - rule("Act_a")) / 0.005)
finger_widths = [snap(rule("Act_a") + 0.005 * step) for step in range(steps + 1)]

cases = []
for device in devices:
    for fingers in (1, 4):
        for below in (True, False):
            widths = finger_widths + ([] if below else [1.0, 1.5, 2.0])
            cases += [(device, fingers, finger, below) for finger in widths]

x = y = 0.0
line_height = 0.0
placed = 0
for index, (device, fingers, finger, below) in enumerate(cases):
    width = snap(finger * fingers)
    rail = "vss" if device == "nmos" else f"vdd{index}"
    nets = {"A": {"g": f"ga{index}", "d": f"da{index}", "s": f"s{index}"},
            "B": {"g": f"gb{index}", "d": f"db{index}", "s": f"s{index}"}}
    where = "below" if below else "above"
    cell = kit.cell(f"row{index}")
    try:
        row = MosRow(kit, device, list("DABBAD"), width, LENGTH, fingers, mos.least_gap(device), cell=cell)
        tracks = row.wire(nets, rail, below=below)
        guard.around_row(kit, RINGS[device], row, tracks, rail, guard.least_clearance(RINGS[device], device))
        tracks.pins(left=[f"ga{index}", f"da{index}", f"s{index}", rail], right=[f"gb{index}", f"db{index}"])
    except MosError as error:
        print(f"row {index} {device} {fingers} {finger:g} {where} {width:g} refused: {error}")
        continue
    print(f"row {index} {device} {fingers} {finger:g} {where} {width:g} drawn {rail}")
    box = cell.dbbox()
    kit.place(cell, snap(x - box.left), snap(y - box.bottom))
    x += box.width() + SPACE
    line_height = max(line_height, box.height())
    placed += 1
    if placed % ACROSS == 0:
        x, y = 0.0, snap(y + line_height + SPACE)
        line_height = 0.0

# a refused row leaves its sub-cell and the PCell variants it tried unplaced
for cell in [cell for cell in kit.layout.top_cells() if cell.cell_index() != kit.top.cell_index()]:
    kit.layout.delete_cell(cell.cell_index())
kit.write(globals()["out"])
