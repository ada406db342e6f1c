"""Checks on the LVS netlists that xschem writes."""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def check_subckt(path):
    """The netlist must define a .subckt named after its file; returns the port list."""
    path = Path(path)
    cell = path.stem
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"netlist {path} is missing") from None
    for line in text.splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)(.*)", line, re.I)
        if match and match.group(1) == cell:
            return match.group(2).split()
    if re.search(rf"^\*+\s*\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise NetlistError(f"{path}: .subckt {cell} is commented out; set top_is_subckt")
    raise NetlistError(f"{path} holds no .subckt {cell}")
