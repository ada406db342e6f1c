"""Runs ngspice decks with the kit's models in a folder of their own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .kit import KIT_NAME, kit_root

MODELS = "libs.tech/ngspice/models"


class SpiceError(RuntimeError):
    pass


def models():
    return kit_root() / MODELS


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
