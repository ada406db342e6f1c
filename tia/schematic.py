"""The TIA's schematics typed out for a parameter file and netlisted with xschem."""

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

from rhomatch.kit import KIT_NAME, kit_root
from rhomatch.netlist import NetlistError, check_subckt

from . import params

XSCHEM_DIR = Path(__file__).resolve().parent.parent / "xschem"
CELLS = ["tia_feedback", "tia_input_pair", "tia_load_mirror", "tia_bias", "tia"]


class SchematicError(RuntimeError):
    pass


def _generator(name):
    # the generators are scripts beside the schematics, not part of the package
    path = XSCHEM_DIR / name
    spec = importlib.util.spec_from_file_location(f"_tia_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(folder, params_file=None):
    """Write the five TIA schematics, their symbols and an xschemrc into folder; returns the rc."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    file = Path(params_file) if params_file else params.path()
    data = params.load(file)

    feedback = _generator("tia_feedback_sch.py")
    tia = _generator("tia_sch.py")
    (folder / "tia_feedback.sch").write_text(feedback.schematic(data["feedback"]))
    tia.write(folder, data, tia.source_name(file))

    # xschem takes a sub-cell's schematic from beside the symbol it found, so the symbols are
    # copied in too and folder goes first on the library path.
    for symbol in CELLS:
        shutil.copyfile(XSCHEM_DIR / f"{symbol}.sym", folder / f"{symbol}.sym")
    rc = folder / "xschemrc"
    rc.write_text(f"source {{{XSCHEM_DIR / 'xschemrc'}}}\n"
                  f"set XSCHEM_LIBRARY_PATH [join [list {{{folder}}} $XSCHEM_LIBRARY_PATH] :]\n")
    return rc


def build(folder, params_file=None):
    """Write the schematics into folder and netlist tia into folder/tia.spice; returns that path."""
    folder = Path(folder).resolve()
    rc = write(folder, params_file)
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH")

    # xschem keeps its settings in ~/.xschem
    try:
        (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SchematicError(f"can't make {Path.home() / '.xschem'}: {error}") from None

    netlist = folder / "tia.spice"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
               "--tcl", "set undo_type memory", "-o", str(folder), "-N", netlist.name,
               str(folder / "tia.sch")]
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SchematicError(f"xschem exited with {result.returncode} in {folder}:\n{output[-2000:]}")

    try:
        check_subckt(netlist)
    except NetlistError as error:
        raise SchematicError(str(error)) from None
    if "IS MISSING" in netlist.read_text():
        raise SchematicError(f"{netlist} names a symbol that xschem did not find")
    return netlist
