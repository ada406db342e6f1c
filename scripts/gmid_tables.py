#!/usr/bin/env python3
"""Writes the gm/ID tables in rhomatch/tables from DC sweeps of the kit's models."""

import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The machine exports PDK=sky130A, and .spiceinit builds its model paths from PDK.
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from rhomatch import spice  # noqa: E402
from rhomatch.gmid import COLUMNS, DEVICES, FOLDER, STAMP  # noqa: E402

LIMITS = ROOT / "signoff" / "tia.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
LENGTHS_UM = (0.13, 0.3, 1.0)
WIDTH_UM = 10.0
FINGERS = 4
VDS = 0.6
VGS_MAX = 1.2
VGS_STEP = 0.01
ID_FLOOR = 1e-9
QUANTITIES = ("ids", "gm", "gds", "vdss", "cgg", "cgd", "cgsol", "cgdol")


class TableError(RuntimeError):
    pass


def corners():
    entries = spice.corners(LIMITS)
    missing = [name for name in CORNERS if name not in entries]
    if missing:
        raise TableError(f"{LIMITS} has no corner {', '.join(missing)}")
    return [entries[name] for name in CORNERS]


def probe(device, index, quantity):
    return f"@n.x{index}.nsg13_lv_{device}[{quantity}]"


def deck(device, corner):
    # PMOS runs with source and bulk at ground and negative gate and drain
    sign = 1 if device == "nmos" else -1
    lines = [
        f"* gm/ID sweep of sg13_lv_{device} at {corner['name']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        f"Vd d 0 {sign * VDS}",
        "Vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"X{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")

    vectors = " ".join(probe(device, index, quantity)
                       for index in range(1, len(LENGTHS_UM) + 1) for quantity in QUANTITIES)
    lines += [
        ".control",
        f"save v(g) {vectors}",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt v(g) {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise TableError(f"{path}: ngspice wrote no sweep")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = [float(field) for field in line.split()]
        if len(values) != len(names):
            raise TableError(f"{path}: row of {len(values)} values under {len(names)} names")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def sweep(device, corner):
    with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_{corner['name']}_") as folder:
        spice.run(deck(device, corner), folder)
        columns = read_sweep(Path(folder) / "sweep.txt")

    expected = round(VGS_MAX / VGS_STEP) + 1
    if len(columns["v(g)"]) != expected:
        raise TableError(f"{device} {corner['name']}: {len(columns['v(g)'])} points, expected {expected}")

    rows = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        where = f"{device} {corner['name']} L = {length:g} um"
        kept = 0
        for point, gate in enumerate(columns["v(g)"]):
            value = {quantity: columns[probe(device, index, quantity)][point] for quantity in QUANTITIES}
            current = abs(value["ids"])
            if current / WIDTH_UM < ID_FLOOR:
                continue

            # the op values cgg and cgd leave out the overlap, which dominates at short L
            row = {
                "l_um": length,
                "vgs": abs(gate),
                "id_per_um": current / WIDTH_UM,
                "gm_id": value["gm"] / current,
                "gds_id": value["gds"] / current,
                "vdss": abs(value["vdss"]),
                "cgg_per_um": (value["cgg"] + value["cgsol"] + value["cgdol"]) / WIDTH_UM,
                "cgd_per_um": (value["cgd"] + value["cgdol"]) / WIDTH_UM,
            }
            if not all(math.isfinite(number) for number in row.values()):
                raise TableError(f"{where}: non-finite value at vgs = {gate:g}")
            if row["gm_id"] <= 0 or row["cgg_per_um"] <= 0:
                raise TableError(f"{where}: gm or cgg not positive at vgs = {gate:g}")
            rows.append(row)
            kept += 1
        if kept < 10:
            raise TableError(f"{where}: only {kept} points above {ID_FLOOR:g} A/um")
    return rows


def write(device, corner, rows):
    path = FOLDER / f"gmid_{device}_{corner['name']}.csv"
    lines = [STAMP, ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.4g}" for column in COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    jobs = [(device, corner) for corner in corners() for device in DEVICES]
    with ThreadPoolExecutor(spice.workers(len(jobs))) as pool:
        results = list(pool.map(lambda job: sweep(*job), jobs))

    # write only once every sweep has passed, so a failure leaves the old set whole
    FOLDER.mkdir(parents=True, exist_ok=True)
    for (device, corner), rows in zip(jobs, results):
        path = write(device, corner, rows)
        print(f"{path.relative_to(ROOT)}: {len(rows)} rows, {path.stat().st_size} bytes")


if __name__ == "__main__":
    try:
        main()
    except (TableError, spice.SpiceError) as error:
        sys.exit(f"gmid_tables: {error}")
