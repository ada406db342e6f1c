"""Runs ngspice decks with the kit's models in a folder of their own."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .kit import KIT_NAME, KitError, kit_root

MODELS = "libs.tech/ngspice/models"

# ngspice starts two OpenMP threads a run unless its .spiceinit says otherwise (the kit's says
# nothing, and OMP_NUM_THREADS is not read), so several runs at once starve a small machine
ONE_THREAD = "set num_threads=1"

# the most points that one analysis of a run may take: ngspice stops an analysis there
# ('stop after' in the deck's control block) and the run fails. The longest analysis of the
# project, the step bench's 8 ns transient at 1 ps, takes about 8,000.
POINTS = 100_000

# kit libraries: (file, section prefix, corner key)
LIBRARIES = [("cornerMOSlv.lib", "mos", "process"),
             ("cornerRES.lib", "res", "res"),
             ("cornerCAP.lib", "cap", "cap")]


class SpiceError(RuntimeError):
    pass


def models():
    return kit_root() / MODELS


def corners(limits):
    """The [[corner]] tables of a limits file, by name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise SpiceError(f"limits file {limits} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"limits file {limits} can't be read: {error}") from None
    table = {corner["name"]: corner for corner in data.get("corner", [])}
    if not table:
        raise SpiceError(f"limits file {limits} names no corner")
    return table


def header(corner):
    """Model sections, temperature and supply of one corner."""
    lines = [f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C"]
    for file, prefix, key in LIBRARIES:
        lines.append(f".lib {models() / file} {prefix}_{corner[key]}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines)


def spiceinit(folder, name=".spiceinit", osdi=()):
    """The kit's .spiceinit with one thread a run, written into folder; returns its path.

    Every ngspice run of the project takes its .spiceinit from here: rhomatch.spice.run,
    tia.cace for CACE and its plain runner, and the probes' shell scripts through
    `python3 -m rhomatch.spice spiceinit FOLDER`. Each compiled Verilog-A model in osdi is
    loaded there, before the deck is read.
    """
    kit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except FileNotFoundError:
        raise SpiceError(f"the kit's {kit} is missing") from None
    loads = []
    for model in osdi:
        model = Path(model).resolve()
        if not model.is_file():
            raise SpiceError(f"compiled model {model} is missing; run make models")
        loads.append(f"osdi {model}")
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    if text and not text.endswith("\n"):
        text += "\n"
    text += f"* one thread a run (written by rhomatch.spice)\n{ONE_THREAD}\n"
    path.write_text(text + "".join(f"{line}\n" for line in loads))
    return path


def cores():
    """The cores that this process may run on (its affinity, not the machine's count)."""
    return len(os.sched_getaffinity(0))


def workers(runs):
    """Pool size for a number of runs: the cores this process may use, no more than the runs."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 0:
        raise SpiceError(f"a pool is sized for a whole number of runs, not {runs!r}")
    return max(1, min(cores(), runs))


def bounded(deck, points=POINTS):
    """deck with every analysis of its control blocks bounded to points points.

    ngspice's 'stop after N' holds for each analysis that follows it, and interrupts the
    analysis at its Nth point even when that is its last, so the line names points + 1. One
    line at the top of each control block bounds them all. A deck without a control block
    would run its analyses unbounded in batch mode, and is refused.
    """
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise SpiceError(f"the bound of an analysis is a whole number of points, not {points!r}")
    lines, found = [], False
    for line in deck.splitlines():
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append(f"stop after {points + 1}")
            found = True
    if not found:
        raise SpiceError("the deck has no .control block, so its analyses can't be bounded by count; "
                         "run them from a .control block")
    return "\n".join(lines) + "\n"


def run(deck, folder, points=POINTS, osdi=()):
    """Run deck (text) in folder with the kit's .spiceinit and one thread; returns what ngspice printed.

    An analysis that would take more than points points is stopped there, and the run fails
    with the bound named. No run is limited by seconds. osdi names compiled Verilog-A models
    that the deck instantiates.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, osdi=osdi)
    (folder / "deck.sp").write_text(bounded(deck, points))
    env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    stopped = re.search(r"^\s*(\w+) simulation interrupted", output, re.M)
    if stopped:
        raise SpiceError(f"the {stopped.group(1)} analysis went past the bound of {points} points "
                         f"and was stopped; see {folder / 'run.out'}")
    if result.returncode != 0 or re.search(r"^\s*Error\b|error:", output, re.M | re.I):
        raise SpiceError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def value(output, name):
    """The number printed as 'name = value'; a missing or unparsed value is an error."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not match:
        raise SpiceError(f"ngspice printed no value for {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SpiceError(f"ngspice printed {name} as {match.group(1)!r}, not a number") from None


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def capacitance_by_net(path):
    """Wiring capacitance on each net of an extracted netlist, in fF.

    A node NET__piece (Magic) or NET.piece (klayout-pex) of a resistive extraction counts as
    NET. A capacitor between two nets
    counts on both, so the values of all nets add up to twice the netlist's total; the total
    comes back under the key None. A capacitor line that can't be read is an error.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SpiceError(f"extracted netlist {path} is missing") from None
    by_net, total = {}, 0.0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)F?", words[3], re.I) if len(words) == 4 else None
        if match is None:
            raise SpiceError(f"capacitor line not read in {path}: {line}")
        farads = float(match.group(1)) * SCALE[match.group(2).lower()]
        total += farads
        for node in words[1:3]:
            net = node.split("__")[0].split(".")[0]
            by_net[net] = by_net.get(net, 0.0) + farads * 1e15
    by_net[None] = total * 1e15
    return by_net


def main(argv):
    """`python3 -m rhomatch.spice spiceinit FOLDER` writes FOLDER/.spiceinit, for shell scripts."""
    if len(argv) != 3 or argv[1] != "spiceinit":
        print("usage: python3 -m rhomatch.spice spiceinit FOLDER", file=sys.stderr)
        return 2
    try:
        print(spiceinit(argv[2]))
    except (SpiceError, KitError) as error:
        print(f"rhomatch.spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
