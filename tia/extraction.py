"""The feedback network from two extractions side by side, at one corner."""

import math
from pathlib import Path

from . import bench

DECK = Path(__file__).with_name("feedback_ac.sp")

# how far klayout-pex may stray from Magic, as a fraction of Magic's figure
TOLERANCE = {"rfp": 0.01, "rfn": 0.01,
             "cfp_ff": 0.15, "cfn_ff": 0.15,
             "cinp_ff": 0.15, "cinn_ff": 0.15}


class ExtractionError(RuntimeError):
    pass


def figures(netlist, folder, corner="tt"):
    """Rf of each half (ohm), in-to-out and input capacitance at 1 GHz (fF) of tia_feedback."""
    if not Path(netlist).is_file():
        raise ExtractionError(f"netlist {netlist} is missing")
    values = bench.run(DECK, corner, netlist, folder, need=tuple(TOLERANCE))
    return {name: values[name] for name in TOLERANCE}


def misses(candidate, reference):
    """Lines naming each figure of candidate that is further from reference than TOLERANCE."""
    found = []
    for name, tolerance in TOLERANCE.items():
        for side, table in (("candidate", candidate), ("reference", reference)):
            value = table.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ExtractionError(f"{side} {name} is {value!r}, not a positive number")
        deviation = candidate[name] / reference[name] - 1
        if abs(deviation) > tolerance:
            found.append(f"{name}: {candidate[name]:.4g} against {reference[name]:.4g} "
                         f"({100 * deviation:+.2f} %, {100 * tolerance:.0f} % allowed)")
    return found
