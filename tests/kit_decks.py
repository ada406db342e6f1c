"""The kit's own DRC deck and net-only extraction, run on a GDS that a test case drew."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from rhomatch.kpex import statements


class DeckError(RuntimeError):
    pass


def tech_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def _run(command, folder, log_name):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=command[1].parent)
    (folder / log_name).write_text(result.stdout + result.stderr)
    return result


def drc(gds, folder, cell=None, mode="flat"):
    """Markers of the kit's DRC deck (no density, as for a block) on gds: {rule: count}. mode is
    the deck's run mode, flat or deep. Flat is the default, since deep took minutes on the MOS
    sweep where flat took 41 s, and crashed on exit in two of eight runs of the boundary case.

    The deck exits 1 when it finds markers, so its report is read whatever the exit code, and
    a missing or unreadable report is an error rather than a clean result.
    """
    folder, gds = Path(folder).resolve(), Path(gds).resolve()
    # two threads; the deck takes every core by default
    command = [sys.executable, tech_dir() / "drc" / "run_drc.py", f"--path={gds}", f"--run_dir={folder}",
               "--no_density", "--mp=1", "--density_thr=2", f"--run_mode={mode}"]
    if cell:
        command.append(f"--topcell={cell}")
    result = _run(command, folder, "deck.log")
    reports = sorted(folder.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"the kit's DRC wrote {len(reports)} reports for {gds} (exit {result.returncode}); "
                        f"see {folder / 'deck.log'}")
    if "completed" not in result.stdout + result.stderr:
        raise DeckError(f"the kit's DRC did not complete on {gds}; see {folder / 'deck.log'}")
    return markers(reports[0])


ANTENNA_LOG = "antenna.log"
ANTENNA_DONE = "Completed running Antenna checks."


def antenna(gds, folder, cell=None):
    """Markers of the kit's antenna rules (Ant.a to Ant.i) on gds: {rule: count}.

    The runner exits 1 on markers and on a failure alike, and KLayout has crashed on leaving
    after printing its count, so the exit code is not read. A run counts only with the runner's
    completion line in its log and exactly one antenna report.
    """
    folder, gds = Path(folder).resolve(), Path(gds).resolve()
    if not gds.is_file():
        raise DeckError(f"{gds} is missing")
    command = [sys.executable, tech_dir() / "drc" / "run_drc.py", f"--path={gds}", f"--run_dir={folder}",
               "--antenna_only", "--mp=1", "--density_thr=2", "--run_mode=flat"]
    if cell:
        command.append(f"--topcell={cell}")
    _run(command, folder, ANTENNA_LOG)
    return antenna_report(folder)


def antenna_report(folder):
    """{rule: count} of the antenna run in folder, from its log and its one report."""
    folder = Path(folder)
    log = folder / ANTENNA_LOG
    text = log.read_text() if log.is_file() else ""
    if not any(line.rstrip().endswith(ANTENNA_DONE) for line in text.splitlines()):
        raise DeckError(f"the kit's antenna run in {folder} did not complete; see {log}")
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"the kit's antenna run wrote {len(reports)} reports in {folder}; see {log}")
    counts = markers(reports[0])
    if not any(name.startswith("Ant.") for name in counts):
        raise DeckError(f"{reports[0]} lists no antenna rule, only {', '.join(counts)}")
    return counts


def markers(report):
    """{rule: count} of a KLayout report database; every rule of the deck is listed, at 0 or more."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"{report} can't be read: {error}") from None
    names = [node.findtext("name") for node in root.iterfind("categories/category")]
    if not names:
        raise DeckError(f"{report} lists no rules")
    counts = dict.fromkeys(names, 0)
    for item in root.iterfind("items/item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in counts:
            raise DeckError(f"{report} has a marker of rule {name!r}, which it does not list")
        counts[name] += 1
    return counts


def violations(counts):
    return {name: count for name, count in counts.items() if count}


@dataclass
class Marker:
    rule: str
    cell: str
    box: tuple          # (left, bottom, right, top) in um, in the cell's coordinates


NUMBER = r"-?[0-9.]+(?:[eE][+-]?[0-9]+)?"


def located(report):
    """Every marker of a KLayout report database with the box around its shape."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"{report} can't be read: {error}") from None
    found = []
    for item in root.iterfind("items/item"):
        name = (item.findtext("category") or "").strip("'")
        cell = (item.findtext("cell") or "").strip("'")
        points = [(float(x), float(y)) for value in item.iterfind("values/value")
                  for x, y in re.findall(rf"({NUMBER}),({NUMBER})", value.text or "")]
        if not points:
            raise DeckError(f"{report} has a marker of rule {name!r} without a shape")
        xs, ys = [x for x, _ in points], [y for _, y in points]
        found.append(Marker(name, cell, (min(xs), min(ys), max(xs), max(ys))))
    return found


def report_of(folder):
    """The one merged report of a drc() run in folder."""
    reports = sorted(Path(folder).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"{folder} holds {len(reports)} merged DRC reports")
    return reports[0]


@dataclass
class Device:
    name: str
    model: str
    nets: dict          # terminal -> net, d g s b for MOS, p m for two-terminal devices
    parameters: dict


TERMINALS = {4: ("d", "g", "s", "b"), 2: ("p", "m"), 3: ("p", "m", "b")}


def extract(gds, folder, cell=None):
    """Devices of the kit's net-only extraction of gds, with the net of each terminal.

    Nets that carry a label keep its text, and the rest are numbered ('$12').
    """
    folder, gds = Path(folder).resolve(), Path(gds).resolve()
    command = [sys.executable, tech_dir() / "lvs" / "run_lvs.py", f"--layout={gds}", f"--run_dir={folder}",
               "--net_only"]
    if cell:
        command.append(f"--topcell={cell}")
    result = _run(command, folder, "extract.log")
    netlists = sorted(folder.glob("*_extracted.cir"))
    if result.returncode != 0 or len(netlists) != 1:
        raise DeckError(f"the kit's extraction of {gds} failed (exit {result.returncode}, "
                        f"{len(netlists)} netlists); see {folder / 'extract.log'}")
    return devices(netlists[0].read_text())


def devices(text):
    found = []
    inside = False
    for number, line in statements(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word.startswith("."):
            continue
        fields = line.replace("\\$", "$").split()
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if len(nodes) < 3:
            raise DeckError(f"line {number} of the extracted netlist is no device: {line}")
        model, nets = nodes[-1], nodes[:-1]
        if len(nets) not in TERMINALS:
            raise DeckError(f"line {number}: {model} with {len(nets)} terminals")
        found.append(Device(fields[0], model, dict(zip(TERMINALS[len(nets)], nets)), parameters))
    if not found:
        raise DeckError("the extracted netlist holds no device")
    return found
