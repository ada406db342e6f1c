import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from rhomatch import spice
from tia import bench

from conftest import ROOT

STARTUP_MAX_NS = 1000


def supply_runs(netlist, folder):
    corners = list(bench.corners())
    with ThreadPoolExecutor(spice.workers(len(corners))) as pool:
        runs = pool.map(lambda corner: bench.run("supply", corner, netlist, folder / corner,
                                                 need=("startup_ns",)), corners)
    return {corner: figures["startup_ns"] for corner, figures in zip(corners, runs)}


def project_copy(folder):
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    return folder


def test_start_up_row_holds_on_the_schematic(tmp_path):
    times = supply_runs(ROOT / "build" / "netlist" / "tia.spice", tmp_path)
    assert max(times.values()) <= STARTUP_MAX_NS, times


def test_without_start_up_devices_the_row_fails(tmp_path):
    copy = project_copy(tmp_path / "project")
    patch = ROOT / "tests" / "faults" / "startup_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run(["make", "-s", "netlist"], cwd=copy, check=True, capture_output=True)
    netlist = copy / "build" / "netlist" / "tia.spice"
    assert "xmkick" not in netlist.read_text().lower()
    times = supply_runs(netlist, tmp_path / "runs")
    assert max(times.values()) > STARTUP_MAX_NS, times
