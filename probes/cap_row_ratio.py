"""Plate-to-plate capacitance of routed cap_cmim ratio rows, read on klayout-pex's RC extraction.

Run: build/venv/bin/python probes/cap_row_ratio.py [FOLDER]
"""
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


def deck(row, netlist):
    """One copy of the row for each group: its top plate driven, its bottom plate sensed at 0 V
    and every other port held at 0 V."""
    lines = [f"* {row.name}: plate-to-plate capacitance of each group",
             f".lib {spice.models() / 'cornerCAP.lib'} cap_typ",
             f".include {netlist}", ".temp 27"]
    for group in GROUPS:
        drive = row.net(group, "top")
        sense = row.net(group, "bottom")
        tag = group.lower()
        lines.append(f"x{tag} {' '.join(f'{tag}_{port}' for port in row.ports)} {row.name}")
        for port in row.ports:
            value = "0 ac 1" if port == drive else "0"
            name = "vsense" if port == sense else "v"
            lines.append(f"{name}{tag}_{port} {tag}_{port} 0 {value}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for group in GROUPS:
        tag = group.lower()
        lines.append(f"let c_{tag} = imag(i(vsense{tag}_{row.net(group, 'bottom')})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print c_{tag}")
    return "\n".join(lines + [".endc", ".end", ""])


def read(output):
    """Each group's capacitance in F from what ngspice printed; a missing, garbled or
    non-positive value fails."""
    found = {}
    for group in GROUPS:
        name = f"c_{group.lower()}"
        value = spice.value(output, name)
        if not math.isfinite(value) or value <= 0:
            raise RatioError(f"ngspice printed {name} = {value}; a plate-to-plate capacitance is above 0")
        found[group] = value
    return found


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


@dataclass
class Result:
    row: Row
    gap: float
    direct: bool
    farads: dict        # group -> plate-to-plate capacitance on the bench
    wiring: dict        # group -> capacitance between its plates' wiring in the netlist
    netlist: Path
    raw: Path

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
    farads = read(spice.run(deck(row, netlist), folder / "bench"))
    wiring = {group: coupling(netlist, row.net(group, "top"), row.net(group, "bottom")) for group in GROUPS}
    return Result(row, gap, direct, farads, wiring, netlist, raw)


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
           ("wire B fF", 11, ".3f", lambda r: r.wiring["B"] * 1e15)]


def table(results):
    aligns = ["<"] + [">"] * (len(COLUMNS) - 1)
    lines = ["".join(f"{name:{align}{width}}" for align, (name, width, _, _) in zip(aligns, COLUMNS))]
    for result in results:
        lines.append("".join(f"{value(result):{align}{width}{spec}}"
                             for align, (_, width, spec, value) in zip(aligns, COLUMNS)))
    return "\n".join(lines)


def breakdown(result):
    """Each group's plate-to-plate wiring by layer pair in the unreduced extraction, largest first."""
    row = result.row
    unreduced = result.raw.parent / f"{row.name}__{row.name}" / f"{row.name}_k25d_pex_netlist.spice"
    lines = []
    for group in GROUPS:
        pairs = coupling_by_layers(unreduced, row.net(group, "top"), row.net(group, "bottom"))
        parts = sorted(pairs.items(), key=lambda item: -item[1])
        lines.append(f"{row.name} {group} ({sum(pairs.values()) * 1e15:.3f} fF): " + ", ".join(
            f"{top}-{bottom} {value * 1e15:.3f}" for (top, bottom), value in parts if value * 1e15 >= 0.01))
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
