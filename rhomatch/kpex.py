"""Turns a klayout-pex netlist of one cell into one that sign-off and the benches can read.

    python -m rhomatch.kpex RAW SCHEMATIC CELL OUT
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SUBSTRATE = "sub!"
ENGINE = "KPEX/2.5D"
TECHNOLOGY = "ihp_sg13g2"
TIES = ("ptap1", "ntap1")
POLY_RESISTORS = ("rsil", "rppd", "rhigh")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(a|f|p|n|u|m|k|meg|g)?", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# terminals that a device may swap, by the kit's device name
ROLES = {"sg13_lv_nmos": ("sd", "gate", "sd", "bulk"), "sg13_lv_pmos": ("sd", "gate", "sd", "bulk"),
         "sg13_hv_nmos": ("sd", "gate", "sd", "bulk"), "sg13_hv_pmos": ("sd", "gate", "sd", "bulk"),
         "rsil": ("end", "end", "bulk"), "rppd": ("end", "end", "bulk"), "rhigh": ("end", "end", "bulk")}


class KpexError(ValueError):
    pass


def title(text):
    """The klayout-pex version and extraction engine named in the netlist's title block."""
    fields = {}
    for key, pattern in (("version", r"NGSPICE file created by KLayout-PEX\s+(\S+)"),
                         ("engine", r"Extraction Engine:\s*(\S+)"),
                         ("technology", r"Technology:\s*(\S+)")):
        match = re.search(rf"^\*+\s*{pattern}\s*$", text, re.M)
        if match is None:
            raise KpexError(f"no {key} in the title block; is this a klayout-pex netlist?")
        fields[key] = match.group(1)

    # only the 2.5D engine draws the wire resistance that sign-off counts on
    if fields["engine"] != ENGINE:
        raise KpexError(f"extraction engine {fields['engine']}; only {ENGINE} is read")
    if fields["technology"] != TECHNOLOGY:
        raise KpexError(f"technology {fields['technology']}; only {TECHNOLOGY} is read")
    return fields["version"], fields["engine"]


def statements(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise KpexError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line.strip()))
    return joined


class Nodes:
    """Union of node names; a port names its class, then a named net before an unnamed one."""

    def __init__(self, ports):
        self.ports = set(ports)
        self.parent = {}

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise KpexError(f"a tie device joins the ports {first} and {second}")
        keep, drop = sorted((first, second), key=self.rank)
        self.parent[drop] = keep

    def rank(self, node):
        unnamed = node.lstrip("\\").startswith("$")
        return (node not in self.ports, node == SUBSTRATE, unnamed, node)


def number_of(word):
    match = NUMBER.fullmatch(word)
    if match is None:
        raise KpexError(f"value {word!r} is not a number")
    suffix = (match.group(3) or "").lower()
    return float(word[:len(word) - len(suffix)]) * SCALE.get(suffix, 1.0)


def device(model, nodes, parameters):
    """A device as the net matching sees it: kind and size, terminal roles, nets."""
    values = {}
    for word in parameters:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    fingers = int(number_of(values.get("ng", "1")))
    size = tuple(round(number_of(values[key]) / (fingers if key == "w" else 1) * 1e9)
                 for key in ("w", "l") if key in values)
    roles = ROLES.get(model, tuple(str(index) for index in range(len(nodes))))
    if len(roles) != len(nodes):
        raise KpexError(f"{model} with {len(nodes)} terminals")
    return (model, size), roles, tuple(nodes), fingers * int(number_of(values.get("m", "1")))


def flatten(text, cell):
    """The schematic's ports and its devices, one a finger, with nets named as signoff names them (x1/n is x1_n)."""
    subcircuits, current = {}, None
    for number_, line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not line.startswith("."):
            if words[0][0].upper() != "X":
                raise KpexError(f"schematic line {number_}: only subcircuits and kit devices are read: {line}")
            subcircuits[current][1].append(words)
    if cell not in subcircuits:
        raise KpexError(f"the schematic holds no .subckt {cell}")

    devices = []

    def walk(name, nets, prefix):
        ports, body = subcircuits[name]
        outside = dict(zip(ports, nets))
        for words in body:
            positional = [word for word in words if "=" not in word]
            model, terminals = positional[-1], positional[1:-1]
            local = [outside.get(node, prefix + node) for node in terminals]
            if model in subcircuits:
                if len(terminals) != len(subcircuits[model][0]):
                    raise KpexError(f"schematic instance {words[0]} of {model} has {len(terminals)} terminals")
                walk(model, local, f"{prefix}{words[0]}_")
                continue
            kind, roles, nodes, copies = device(model, local, words[len(positional):])
            devices.extend([(kind, roles, nodes)] * copies)

    ports = subcircuits[cell][0]
    walk(cell, ports, "")
    return ports, devices


def net_of(node):
    """klayout-pex names a node of the resistor network NET.PIECE"""
    return node.split(".", 1)[0]


def match_nets(layout, schematic, ports):
    """Each layout net that carries a device terminal, against its schematic net.

    Nets are told apart by their devices and neighbours, as LVS does, starting from the
    ports. A device with every terminal on one net is left out on both sides, as LVS
    drops shorted dummies. Structurally equal nets that are not ports can't be told
    apart, and fail.
    """
    sides = {"layout": [item for item in layout if len(set(item[2])) > 1],
             "schematic": [item for item in schematic if len(set(item[2])) > 1]}
    palette = {}
    colours = {side: {} for side in sides}
    for side, devices in sides.items():
        for _, _, nets in devices:
            for net in nets:
                colours[side][net] = palette.setdefault(("port", net) if net in ports else ("net",), len(palette))

    classes = 0
    while True:
        fresh = {}
        for side, devices in sides.items():
            incident = defaultdict(list)
            for kind, roles, nets in devices:
                for index, net in enumerate(nets):
                    others = tuple(sorted((roles[other], colours[side][nets[other]])
                                          for other in range(len(nets)) if other != index))
                    incident[net].append((kind, roles[index], others))
            fresh[side] = {net: palette.setdefault((colour, tuple(sorted(incident[net]))), len(palette))
                           for net, colour in colours[side].items()}
        count = len(set(fresh["layout"].values()) | set(fresh["schematic"].values()))
        colours = fresh
        if count == classes:
            break
        classes = count

    groups = defaultdict(lambda: ([], []))
    for index, side in enumerate(sides):
        for net, colour in colours[side].items():
            groups[colour][index].append(net)
    names = {}
    for found, wanted in groups.values():
        if len(found) != len(wanted):
            raise KpexError(f"the layout's nets {sorted(found)} don't match the schematic's {sorted(wanted)}")
        if len(found) > 1:
            raise KpexError(f"the nets {sorted(found)} can't be told apart from {sorted(wanted)}")
        names[found[0]] = wanted[0]
    return names


def reconcile(text, cell, schematic):
    """The netlist text with the substrate port, the tie devices, postsim and the net names settled."""
    tool, engine = title(text)
    body = statements(text)
    ports, wanted = flatten(schematic, cell)

    heads = [(n, s) for n, s in body if s.lower().startswith(".subckt")]
    ends = [(n, s) for n, s in body if s.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise KpexError(f"expected one .SUBCKT and one .ENDS, found {len(heads)} and {len(ends)}")
    words = heads[0][1].split()
    if len(words) < 2 or words[1] != cell:
        raise KpexError(f"the netlist's subcircuit is {' '.join(words[1:2]) or 'unnamed'}, not {cell}")
    if words[2:] != list(ports) + [SUBSTRATE]:
        raise KpexError(f"ports {' '.join(words[2:])} are not the schematic's ({' '.join(ports)}) "
                        f"followed by {SUBSTRATE}")
    first, last = heads[0][0], ends[0][0]

    # each element as (line, name, terminals, model, parameters); an R or C has no model
    # and its value as its one parameter
    elements = []
    for number, line in body:
        if line.lower().startswith((".subckt", ".ends")):
            continue
        if not first < number < last:
            raise KpexError(f"line {number}: {line.split()[0]} stands outside .SUBCKT {cell}")
        kind = line[0].upper()
        words = line.split()
        if kind in "RC":
            if len(words) != 4:
                raise KpexError(f"line {number}: {kind} element without two nodes and a value")
            parsed = (words[1:3], None, words[3:])
        elif kind == "X":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3 or any("=" in word for word in words[:len(positional)]):
                raise KpexError(f"line {number}: device line not read: {line}")
            parsed = (positional[1:-1], positional[-1], words[len(positional):])
            for word in parsed[2]:
                if not all(word.partition("=")[::2]):
                    raise KpexError(f"line {number}: parameter {word!r} not read")
        else:
            raise KpexError(f"line {number}: not a device, resistor or capacitor: {line}")
        for word in parsed[2]:
            try:
                value = number_of(word.rpartition("=")[2])
            except KpexError as error:
                raise KpexError(f"line {number}: {error}") from None
        if kind == "R" and value <= 0:
            raise KpexError(f"line {number}: {words[0]} of {words[3]} ohm; a wire resistor must be above 0")
        if kind == "C" and value < 0:
            raise KpexError(f"line {number}: {words[0]} of {words[3]}F; a capacitance must be 0 or more")
        elements.append((number, words[0], *parsed))

    # Tie devices are wires. The kit's LVS reads ptap1 and ntap1 as ties, and its
    # model gives them a fixed 262.8 ohm that the schematic tool is meant to work
    # out, and klayout-pex writes them with no size at all. Taken as wires, every
    # substrate tie joins sub! to its tap's diffusion node, which lies on the
    # cell's vss wiring, and each well joins its own tap's node.
    nodes = Nodes(ports)
    for number, name, terminals, model, parameters in elements:
        if model in TIES:
            if len(terminals) != 2 or parameters:
                raise KpexError(f"line {number}: {model} with other than two nodes")
            nodes.join(*terminals)
    devices = [element for element in elements if element[3] is not None and element[3] not in TIES]
    wires = [element for element in elements if element[3] is None]

    # A CC run (no wire resistance) keeps the schematic's DC point, so every row that
    # rests on wire resistance would read zero whatever the layout.
    resistors = [element for element in wires if element[1][0].upper() == "R"]
    if not resistors:
        raise KpexError("no wire resistor in the netlist; klayout-pex must run with --mode RC")

    # Nets inside the sub-cells have no label, so klayout-pex numbers them ($I24); they take
    # the schematic's names, which the benches' probes use (xdut.xbias.nb).
    found = []
    for number, name, terminals, model, parameters in devices:
        kind, roles, nets, copies = device(model, [net_of(rename(nodes, node)) for node in terminals], parameters)
        found.extend([(kind, roles, nets)] * copies)
    names = match_nets(found, wanted, ports)
    owners = {}
    for number, name, terminals, model, parameters in devices + wires:
        for node in terminals:
            net = net_of(rename(nodes, node))
            if owners.setdefault(names.get(net, net), net) != net:
                raise KpexError(f"the schematic's name {names.get(net, net)} is already a layout net")

    def final(node):
        net, dot, piece = rename(nodes, node).partition(".")
        return names.get(net, net) + dot + piece

    resistive = {final(node) for element in resistors for node in element[2]}
    lines = []
    for number, name, terminals, model, parameters in elements:
        if model in TIES:
            continue
        terminals = [final(node) for node in terminals]
        if model is None:
            if name[0].upper() == "R" and net_of(terminals[0]) != net_of(terminals[1]):
                raise KpexError(f"line {number}: {name} joins the nets {net_of(terminals[0])} "
                                f"and {net_of(terminals[1])}")
            if terminals[0] != terminals[1]:
                lines.append(" ".join([name, *terminals, *parameters]))
            continue
        # klayout-pex draws each poly resistor's heads and contacts as wiring, so the
        # model's own head capacitance and contact resistance are taken out (postsim=1),
        # as the kit's model provides for a layout extraction. A resistor whose ends
        # carry no wire resistor keeps them.
        if model in POLY_RESISTORS:
            if any(word.lower().startswith("postsim=") for word in parameters):
                raise KpexError(f"line {number}: {model} already sets postsim")
            if all(node in resistive for node in terminals[:2]):
                parameters = parameters + ["postsim=1"]
        lines.append(" ".join([name, *terminals, model, *parameters]))

    head = [f"* {cell}: klayout-pex {tool}, {engine} engine, RC, reconciled by rhomatch.kpex",
            f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(head + lines + [f".ends {cell}", ""])


def rename(nodes, node):
    # A cell without a substrate tie has its substrate on the block's vss, which
    # every bench holds at 0 V, so its substrate node becomes the global ground.
    node = nodes.find(node)
    return "0" if node == SUBSTRATE else node


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    raw, schematic, cell, out = argv
    try:
        text = reconcile(Path(raw).read_text(), cell, Path(schematic).read_text())
        Path(out).write_text(text)
    except FileNotFoundError as error:
        print(f"kpex: {error.filename} is missing", file=sys.stderr)
        return 1
    except KpexError as error:
        print(f"kpex: {raw}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
