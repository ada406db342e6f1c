"""Runs ngspice decks with the kit's models in a folder of their own."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from .kit import KIT_NAME, kit_root

MODELS = "libs.tech/ngspice/models"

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


def run(deck, folder, timeout=300):
    """Run deck (text) in folder beside the kit's .spiceinit; returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice took over {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b|error:", output, re.M | re.I):
        raise SpiceError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def value(output, name):
    """The number printed as 'name = value'; a missing or unparsed value is an error."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not match:
        raise SpiceError(f"ngspice printed no value for {name}")
    return float(match.group(1))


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
