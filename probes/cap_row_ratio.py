"""Plate-to-plate capacitance of routed cap_cmim ratio rows, read on klayout-pex's RC extraction.

Run: build/venv/bin/python probes/cap_row_ratio.py [FOLDER]
"""
import gzip
import math
import os
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhomatch import kpex, spice  # noqa: E402
from rhomatch.capacitor import unit_farads  # noqa: E402
from rhomatch.kit import KIT_NAME, kit_root, klayout_dir  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cap_row.py"
KPEX = ROOT / "build" / "kpex" / "bin" / "kpex"
FREQUENCY = 1e6
GROUPS = ("A", "B")
SIDES = (2.0, 5.0, 10.0)


class RatioError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    a: int
    b: int
    side: float
    common: str = None

    @property
    def name(self):
        size = f"{self.side:g}".replace(".", "p")
        return f"cap_{self.a}_{self.b}_{size}um_{self.common or 'own'}"

    @property
    def ideal(self):
        return self.b / self.a

    def units(self, group):
        return {"A": self.a, "B": self.b}[group]

    def net(self, group, plate):
        return f"c_{plate}" if plate == self.common else f"c{group.lower()}_{plate}"

    @property
    def ports(self):
        nets = []
        for group in GROUPS:
            for plate in ("top", "bottom"):
                if self.net(group, plate) not in nets:
                    nets.append(self.net(group, plate))
        return nets + ["vss"]


# 1:2 and the doubled 2:3, each group on tracks of its own, and 2:3 with one bottom track
ROWS = ([Row(2, 4, side) for side in SIDES] + [Row(4, 6, side) for side in SIDES]
        + [Row(4, 6, side, "bottom") for side in SIDES])


def schematic(row):
    size = f"w={row.side:g}e-6 l={row.side:g}e-6 m=1"
    lines = [f"* {row.name}: typed out by probes/cap_row_ratio.py", f".subckt {row.name} {' '.join(row.ports)}"]
    for group in GROUPS:
        top, bottom = row.net(group, "top"), row.net(group, "bottom")
        lines += [f"XC{group}{k + 1} {top} {bottom} cap_cmim {size}" for k in range(row.units(group))]
    lines += [f"XCD{k + 1} vss vss cap_cmim {size}" for k in range(2)]
    return "\n".join(lines + [".ends", ""])


def draw(row, folder):
    gds = folder / f"{row.name}.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_dir()), PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    # the kit's PCell code writes a fixed file name in the temporary folder
    with tempfile.TemporaryDirectory() as scratch:
        env["TMPDIR"] = scratch
        command = ["klayout", "-zz", "-r", str(CASE), "-rd", f"out={gds}", "-rd", f"cell={row.name}",
                   "-rd", f"a={row.a}", "-rd", f"b={row.b}", "-rd", f"side={row.side:g}",
                   "-rd", f"common={row.common or 'none'}"]
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not gds.is_file():
        raise RatioError(f"{row.name}: the case script failed:\n{result.stdout}{result.stderr}")
    drawn = dict(word.split("=", 1) for word in result.stdout.split() if "=" in word)
    pins = sorted(key.removeprefix("pin.") for key in drawn if key.startswith("pin."))
    if pins != sorted(row.ports) or not {"gap", "direct"} <= set(drawn):
        raise RatioError(f"{row.name}: the case script printed {result.stdout.strip()!r}; "
                         f"the row's pins must be {', '.join(row.ports)}")
    return gds, float(drawn["gap"]), drawn["direct"] == "1"


def extract(row, gds, folder):
    """klayout-pex as make pex runs it, then reconciled; returns the raw and the reconciled netlist."""
    if not KPEX.is_file():
        raise RatioError(f"{KPEX} is missing; klayout-pex is installed by make setup")
    source = folder / f"{row.name}_schematic.spice"
    source.write_text(schematic(row))
    run = folder / "kpex"
    shutil.rmtree(run, ignore_errors=True)
    raw = run / f"{row.name}.spice"
    command = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", row.name,
               "--schematic", str(source), "--2.5D", "--mode", "RC", "--blackbox", "y", "--threads", "1",
               "--reduce", "ticer", "--reduce-tau", "0.1p", "--out-dir", str(run), "--out-netlist", str(raw)]
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_dir()), PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    (folder / "kpex.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise RatioError(f"{row.name}: klayout-pex failed; see {folder / 'kpex.log'}")
    netlist = folder / f"{row.name}.spice"
    netlist.write_text(kpex.reconcile(raw.read_text(), row.name, source.read_text()))
    return raw, netlist


def benches(row):
    """(tag, top plates driven) of each copy of the row on the bench: each group's top plate alone,
    and both at once, as the example's bench drives them, where the groups have bottom plates of
    their own. Every bottom plate is sensed at 0 V, and every other port held there."""
    copies = [(group.lower(), (row.net(group, "top"),)) for group in GROUPS]
    if row.common is None:
        copies.append(("both", tuple(row.net(group, "top") for group in GROUPS)))
    return copies


def deck(row, netlist):
    lines = [f"* {row.name}: plate-to-plate capacitance of each group",
             f".lib {spice.models() / 'cornerCAP.lib'} cap_typ",
             f".include {netlist}", ".temp 27"]
    bottoms = {row.net(group, "bottom") for group in GROUPS}
    for tag, driven in benches(row):
        lines.append(f"x{tag} {' '.join(f'{tag}_{port}' for port in row.ports)} {row.name}")
        for port in row.ports:
            value = "0 ac 1" if port in driven else "0"
            name = "vsense" if port in bottoms else "v"
            lines.append(f"{name}{tag}_{port} {tag}_{port} 0 {value}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for tag, group, bottom in readings(row):
        lines.append(f"let c_{tag}_{group.lower()} = imag(i(vsense{tag}_{bottom})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print c_{tag}_{group.lower()}")
    return "\n".join(lines + [".endc", ".end", ""])


def readings(row):
    """(tag, group, bottom plate) of each current that the deck reads: a group's own bottom plate
    with its top plate driven alone, and with both driven."""
    found = []
    for tag, driven in benches(row):
        for group in GROUPS:
            if tag == "both" or tag == group.lower():
                found.append((tag, group, row.net(group, "bottom")))
    return found


def read(output, row):
    """{tag: {group: capacitance in F}} from what ngspice printed; a missing, garbled or
    non-positive value fails."""
    found = defaultdict(dict)
    for tag, group, _ in readings(row):
        name = f"c_{tag}_{group.lower()}"
        value = spice.value(output, name)
        if not math.isfinite(value) or value <= 0:
            raise RatioError(f"ngspice printed {name} = {value}; a plate-to-plate capacitance is above 0")
        found[tag][group] = value
    return dict(found)


def layer_of(node):
    # klayout-pex names a wire node NET.$N.LAYER and a device terminal NET.PN.LAYER
    parts = node.split(".")
    return parts[-1] if len(parts) == 3 else "port"


def coupling_by_layers(netlist, top, bottom):
    """The capacitance between the pieces of net top and net bottom, in F, by (top layer, bottom layer)."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise RatioError(f"extracted netlist {netlist} is missing") from None
    found = defaultdict(float)
    for number, line in kpex.statements(text):
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise RatioError(f"{netlist} line {number}: capacitor not read: {line}")
        nodes = {kpex.net_of(node): node for node in words[1:3]}
        if set(nodes) == {top, bottom}:
            found[(layer_of(nodes[top]), layer_of(nodes[bottom]))] += kpex.number_of(words[3])
    return dict(found)


def coupling(netlist, top, bottom):
    """Sum of the netlist's capacitors, in F, between any piece of net top and any of net bottom."""
    return sum(coupling_by_layers(netlist, top, bottom).values())


def node_places(report):
    """Centre (x, y) in um of each node of klayout-pex's resistor network, from its report."""
    try:
        with gzip.open(report, "rt") as handle:
            tree = ElementTree.parse(handle)
    except FileNotFoundError:
        raise RatioError(f"klayout-pex's report {report} is missing") from None
    except (OSError, ElementTree.ParseError) as error:
        raise RatioError(f"klayout-pex's report {report} can't be read: {error}") from None
    places = {}
    for item in tree.iter("item"):
        values = [value.text or "" for value in item.iter("value")]
        nodes = [value.removeprefix("[#net] text: ") for value in values if value.startswith("[#net] text: ")]
        polygons = [value.removeprefix("polygon: ") for value in values if value.startswith("polygon: ")]
        if not nodes or not polygons:
            continue
        try:
            points = [tuple(float(number) for number in point.split(","))
                      for point in polygons[0].strip("()").split(";")]
            x = sum(point[0] for point in points) / len(points)
            y = sum(point[1] for point in points) / len(points)
        except (ValueError, IndexError):
            raise RatioError(f"{report}: polygon of node {nodes[0]} not read: {polygons[0]}") from None
        if places.setdefault(nodes[0], (x, y)) != (x, y):
            raise RatioError(f"{report}: node {nodes[0]} is marked at two places")
    return places


def tab_coupling(netlist, places, top, bottom, side, pitch):
    """TopMetal1 of net top against Metal5 of net bottom in an unreduced extraction, in F, split
    into the pairs of one unit ('own') and of neighbouring units ('neighbour'). A node belongs
    to the unit whose centre is nearest; the row starts at x = 0."""
    found = {"own": 0.0, "neighbour": 0.0}
    for number, line in kpex.statements(Path(netlist).read_text()):
        words = line.split()
        if words[0][0] not in "Cc" or len(words) != 4:
            continue
        nodes = {kpex.net_of(node): node for node in words[1:3]}
        if set(nodes) != {top, bottom}:
            continue
        if (layer_of(nodes[top]), layer_of(nodes[bottom])) != ("TopMetal1", "Metal5"):
            continue
        units = []
        for node in (nodes[top], nodes[bottom]):
            if node not in places:
                raise RatioError(f"{netlist} line {number}: node {node} is not in klayout-pex's report")
            units.append(round((places[node][0] - side / 2) / pitch))
        found["own" if units[0] == units[1] else "neighbour"] += kpex.number_of(words[3])
    return found


@dataclass
class Result:
    row: Row
    gap: float
    direct: bool
    farads: dict        # group -> plate-to-plate capacitance on the bench
    wiring: dict        # group -> capacitance between its plates' wiring in the netlist
    netlist: Path
    raw: Path
    both: dict = None   # group -> its bottom plate's capacitance with both top plates driven

    @property
    def ratio(self):
        return self.farads["B"] / self.farads["A"]

    @property
    def error(self):
        return 100 * (self.ratio / self.row.ideal - 1)


def measure(row, folder):
    folder = Path(folder) / row.name
    folder.mkdir(parents=True, exist_ok=True)
    gds, gap, direct = draw(row, folder)
    raw, netlist = extract(row, gds, folder)
    found = read(spice.run(deck(row, netlist), folder / "bench"), row)
    farads = {group: found[group.lower()][group] for group in GROUPS}
    wiring = {group: coupling(netlist, row.net(group, "top"), row.net(group, "bottom")) for group in GROUPS}
    return Result(row, gap, direct, farads, wiring, netlist, raw, found.get("both"))


def hand(row, wiring):
    """Each group's units at the kit's typical area and edge capacitance, plus its plates' wiring."""
    return {group: row.units(group) * unit_farads(row.side) + wiring[group] for group in GROUPS}


def misses(measured, expected, tolerance):
    """The groups whose measured capacitance is off its expected value by more than tolerance (relative)."""
    return [f"{group}: {measured[group] * 1e15:.4f} fF against {expected[group] * 1e15:.4f} fF"
            for group in GROUPS if abs(measured[group] / expected[group] - 1) > tolerance]


COLUMNS = [("row", 24, "", lambda r: r.row.name),
           ("side um", 8, "g", lambda r: r.row.side),
           ("gap um", 8, "g", lambda r: r.gap),
           ("tabs", 10, "", lambda r: "straight" if r.direct else "stacks"),
           ("C_A fF", 10, ".3f", lambda r: r.farads["A"] * 1e15),
           ("C_B fF", 10, ".3f", lambda r: r.farads["B"] * 1e15),
           ("ratio", 9, ".4f", lambda r: r.ratio),
           ("ideal", 7, ".3f", lambda r: r.row.ideal),
           ("error %", 9, "", lambda r: f"{r.error:+.2f}"),
           ("wire A fF", 11, ".3f", lambda r: r.wiring["A"] * 1e15),
           ("wire B fF", 11, ".3f", lambda r: r.wiring["B"] * 1e15),
           ("both driven", 13, "", lambda r: f"{r.both['B'] / r.both['A']:.4f}" if r.both else "-")]


def table(results):
    aligns = ["<"] + [">"] * (len(COLUMNS) - 1)
    lines = ["".join(f"{name:{align}{width}}" for align, (name, width, _, _) in zip(aligns, COLUMNS))]
    for result in results:
        lines.append("".join(f"{value(result):{align}{width}{spec}}"
                             for align, (_, width, spec, value) in zip(aligns, COLUMNS)))
    return "\n".join(lines)


def breakdown(result):
    """Each group's plate-to-plate wiring in the unreduced extraction by layer pair, largest first,
    and its TopMetal1 to Metal5 part within one unit (a unit) and between neighbours (in all)."""
    row = result.row
    folder = result.raw.parent / f"{row.name}__{row.name}"
    unreduced = folder / f"{row.name}_k25d_pex_netlist.spice"
    places = node_places(folder / f"{row.name}_k25d_pex_report.rdb.gz")
    lines = []
    for group in GROUPS:
        top, bottom = row.net(group, "top"), row.net(group, "bottom")
        pairs = coupling_by_layers(unreduced, top, bottom)
        parts = sorted(pairs.items(), key=lambda item: -item[1])
        tabs = tab_coupling(unreduced, places, top, bottom, row.side, row.side + result.gap)
        lines.append(f"{row.name} {group} ({sum(pairs.values()) * 1e15:.3f} fF): " + ", ".join(
            f"{top}-{bottom} {value * 1e15:.3f}" for (top, bottom), value in parts if value * 1e15 >= 0.01))
        lines.append(f"    TopMetal1-Metal5 {tabs['own'] * 1e15 / row.units(group):.3f} a unit, "
                     f"{tabs['neighbour'] * 1e15:.3f} between neighbours")
    if row.common is None:
        for driven, sensed in (("B", "A"), ("A", "B")):
            pairs = coupling_by_layers(unreduced, row.net(driven, "top"), row.net(sensed, "bottom"))
            if not pairs:
                raise RatioError(f"{unreduced} has no capacitor from {driven}'s top plate to {sensed}'s bottom")
            (top, bottom), largest = max(pairs.items(), key=lambda item: item[1])
            lines.append(f"    {driven} top to {sensed} bottom {sum(pairs.values()) * 1e15:.3f}, "
                         f"most {top}-{bottom} {largest * 1e15:.3f}")
    return lines


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "probes" / "cap_row_ratio"
    with ThreadPoolExecutor(spice.workers(len(ROWS))) as pool:
        results = list(pool.map(lambda row: measure(row, folder), ROWS))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    state = " with uncommitted changes" if changes.stdout.strip() else ""
    print(f"probes/cap_row_ratio.py at {commit.stdout.strip() or 'an unknown commit'}{state}, runs in {folder}")
    print(table(results))
    print()
    print("plate-to-plate wiring by layer pair (top plate's layer - bottom plate's layer, fF)")
    for result in results:
        print("\n".join(breakdown(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
