"""The TIA's symbol against its netlist: a testbench must wire the ports in the .subckt order."""

import os
import shutil
import subprocess
from pathlib import Path

from rhomatch.kit import KIT_NAME, KitError, kit_root
from rhomatch.kpex import KpexError, statements
from rhomatch.netlist import NetlistError, check_subckt

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
CELL = "tia"
CELL_NETLIST = ROOT / "build" / "netlist" / f"{CELL}.spice"


class ViewError(RuntimeError):
    pass


def netlist(testbench, out, folder=XSCHEM):
    """Netlist a testbench flat with the xschemrc_tb of folder, into out; returns out."""
    testbench, out, folder = Path(testbench).resolve(), Path(out).resolve(), Path(folder)
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not on PATH")
    if not testbench.is_file():
        raise ViewError(f"testbench {testbench} is missing")
    try:
        env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    except KitError as error:
        raise ViewError(str(error)) from None

    # xschem needs a folder of its own in HOME, or some runs exit 1 with no netlist
    Path(env.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc_tb",
               "--tcl", "set undo_type memory", "-o", str(out.parent), "-N", out.name,
               str(testbench)]
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise ViewError(f"xschem did not netlist {testbench} (exit {result.returncode}):\n"
                        f"{result.stdout}{result.stderr}")
    return out


def _read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ViewError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"{what} {path} can't be read: {error}") from None


def instance_nets(path, cell=CELL):
    """The nets of the one instance of cell in a testbench netlist, in the order written."""
    try:
        cards = [card for _, card in statements(_read(path, "testbench netlist"))]
    except KpexError as error:
        raise ViewError(f"{path}: {error}") from None
    found = []
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] == cell:
            found.append(words[1:-1])
    if not found:
        raise ViewError(f"{path} holds no instance of {cell}")
    if len(found) > 1:
        raise ViewError(f"{path} holds {len(found)} instances of {cell}, so its DUT is not clear")
    return found[0]


def subckt_ports(path, cell=CELL):
    """The ports of .subckt cell in its own netlist."""
    path = Path(path)
    if path.stem != cell:
        raise ViewError(f"{path} is not the netlist of {cell}")
    _read(path, "netlist")
    try:
        return check_subckt(path)
    except NetlistError as error:
        raise ViewError(str(error)) from None


def check_port_order(testbench_netlist, cell_netlist=CELL_NETLIST, cell=CELL):
    """The DUT's nets in the testbench must be the .subckt ports in order; returns them."""
    ports = subckt_ports(cell_netlist, cell)
    nets = instance_nets(testbench_netlist, cell)
    if nets != ports:
        raise ViewError(f"the testbench {testbench_netlist} wires {cell} as {' '.join(nets)}, "
                        f"but {cell_netlist} has .subckt {cell} {' '.join(ports)}")
    return ports
