"""The TIA's benches at the lock corners, on any netlist of the TIA, outside signoff."""

import re
from pathlib import Path

from rhomatch import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tia.limits.toml"
BENCHES = ROOT / "benches"


class BenchError(RuntimeError):
    pass


def corners(limits=LIMITS):
    """The TIA's lock corners, by name."""
    try:
        return spice.corners(limits)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def body(text):
    """A deck without its title, models and cells, which the run supplies."""
    lines = text.splitlines()[1:]
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        if not inside and not word.startswith((".lib", ".include", ".end ", ".param vdd")) and word != ".end":
            kept.append(line)
        if word.startswith(".ends"):
            inside = False
    if inside:
        raise BenchError("a .subckt in the deck has no .ends")
    return "\n".join(kept)


def deck(bench, corner, netlist):
    """The bench at one corner of the lock with the given netlist of the TIA."""
    table = corners()
    if corner not in table:
        raise BenchError(f"the lock has no corner {corner}")
    source = Path(bench) if Path(bench).suffix else BENCHES / f"{bench}.sp"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise BenchError(f"bench deck {source} is missing; run make") from None
    if not Path(netlist).exists():
        raise BenchError(f"netlist {netlist} is missing")
    return "\n".join([spice.header(table[corner]), f".include {Path(netlist).resolve()}", body(text), ".end", ""])


def figures(output):
    """Every 'name = number' line that ngspice printed."""
    found = {}
    for name, number in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", output, re.M):
        found[name.lower()] = float(number)
    return found


def run(bench, corner, netlist, folder, need=(), osdi=()):
    """Run a bench at a corner; returns its figures, and fails if one of need is missing.
    osdi names compiled Verilog-A models that the netlist instantiates."""
    output = spice.run(deck(bench, corner, netlist), folder, osdi=osdi)
    values = figures(output)
    missing = [name for name in need if name not in values]
    if missing:
        raise BenchError(f"{bench} at {corner} printed no {', '.join(missing)}; see {folder}/run.out")
    return values


# output common mode that the port table promises the next stage
COMMON_MODE = (0.55, 0.8)


def common_mode(by_corner, window=COMMON_MODE):
    """Fails when (outp + outn)/2 of the ac bench leaves the window at any corner."""
    if not by_corner:
        raise BenchError("no corner was given for the output common mode")
    low, high = window
    outside = {corner: figures.get("vocm_v") for corner, figures in by_corner.items()
               if figures.get("vocm_v") is None or not low <= figures["vocm_v"] <= high}
    if outside:
        listed = ", ".join(f"{corner} {value if value is None else round(value, 4)}" for corner, value in outside.items())
        raise BenchError(f"output common mode outside {low} V to {high} V: {listed}")
