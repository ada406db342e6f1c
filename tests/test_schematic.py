import re
import subprocess
import sys
from collections import Counter

import pytest

from tia import params
from tia.params import ParamError
from tia.schematic import SchematicError, build

PORTS = {
    "tia_input_pair": ["inp", "inn", "outp", "outn", "vss"],
    "tia_load_mirror": ["pb", "outp", "outn", "vdd"],
    "tia_bias": ["pb", "vdd", "vss"],
    "tia_feedback": ["inp", "inn", "outp", "outn", "vss"],
    "tia": ["inp", "inn", "outp", "outn", "vdd", "vss"],
}
GENERATED = ["tia_input_pair", "tia_load_mirror", "tia_bias", "tia"]


def subckts(text):
    """Instances of every .subckt in a netlist, as {cell: [(name, nets, model, values)]}."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            plain = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            current.append((plain[0], tuple(plain[1:-1]), plain[-1], values))
    return cells


def um(meters):
    return round(float(meters) * 1e6, 4)


def key(device):
    _, nets, model, values = device
    extra = next((f"{name}={values[name]}" for name in ("ng", "b") if name in values), "")
    return model, nets, um(values["w"]), um(values["l"]), extra


def mos(kind, nets, w, l, ng):
    return f"sg13_lv_{kind}", tuple(nets.split()), round(w, 4), round(l, 4), f"ng={ng}"


def devices(root, cell):
    path = root / "build" / "netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make netlist")
    found = subckts(path.read_text())[cell]
    assert all(values.get("m", "1") == "1" for *_, values in found), f"{cell} uses m="
    return found


def toml(data):
    lines = []
    for section, keys in data.items():
        lines.append(f"[{section}]")
        lines += [f"{name} = {value!r}" for name, value in keys.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def value():
    return params.load(params.DEFAULT)


# cell contents against the parameter file

def test_input_pair(root, value):
    unit = value["input"]
    size = (unit["unit_w_um"], unit["unit_l_um"], unit["unit_ng"])
    expected = Counter({mos("nmos", "outp inp vss vss", *size): unit["units"],
                        mos("nmos", "outn inn vss vss", *size): unit["units"],
                        mos("nmos", "vss vss vss vss", *size): 2 * unit["dummies"]})
    assert Counter(map(key, devices(root, "tia_input_pair"))) == expected


def test_load_mirror(root, value):
    unit = value["load"]
    size = (unit["unit_w_um"], unit["unit_l_um"], unit["unit_ng"])
    expected = Counter({mos("pmos", "pb pb vdd vdd", *size): unit["diode_units"],
                        mos("pmos", "outp pb vdd vdd", *size): unit["load_units"],
                        mos("pmos", "outn pb vdd vdd", *size): unit["load_units"],
                        mos("pmos", "vdd vdd vdd vdd", *size): 2 * unit["dummies"]})
    assert Counter(map(key, devices(root, "tia_load_mirror"))) == expected


def test_bias(root, value):
    unit = value["bias"]
    startup = value["startup"]
    resistor = value["feedback"]
    nmos = (unit["n_unit_w_um"], unit["n_unit_l_um"], unit["n_unit_ng"])
    pmos = (unit["p_unit_w_um"], unit["p_unit_l_um"], unit["p_unit_ng"])
    expected = Counter({
        mos("nmos", "nb nb vss vss", *nmos): unit["diode_units"],
        mos("nmos", "nx nb ns vss", *nmos): unit["k"] * unit["diode_units"],
        mos("nmos", "pb nb vss vss", *nmos): unit["sink_units"],
        mos("pmos", "nb nx vdd vdd", *pmos): unit["p_units"],
        mos("pmos", "nx nx vdd vdd", *pmos): unit["p_units"],
        mos("nmos", "su nb vss vss", startup["sense_w_um"], startup["sense_l_um"], 1): 1,
        mos("pmos", "su vss vdd vdd", startup["pullup_w_um"], startup["pullup_l_um"], 1): 1,
        mos("nmos", "nx su vss vss", startup["kick_w_um"], startup["kick_l_um"], 1): 1,
        mos("nmos", "vss vss vss vss", *nmos): 4 * unit["dummies"],
        mos("pmos", "vdd vdd vdd vdd", *pmos): 2 * unit["dummies"],
        ("rppd", ("vss", "vss", "vss"), resistor["rf_unit_w_um"], resistor["rf_unit_l_um"], "b=0"):
            2 * unit["dummies"],
    })
    nodes = ["ns"] + [f"rs{k}" for k in range(1, unit["rs_units"])] + ["vss"]
    for a, b in zip(nodes, nodes[1:]):
        expected[("rppd", (a, b, "vss"), resistor["rf_unit_w_um"], resistor["rf_unit_l_um"], "b=0")] += 1
    assert Counter(map(key, devices(root, "tia_bias"))) == expected


def test_feedback(root, value):
    unit = value["feedback"]
    rppd = ("rppd", unit["rf_unit_w_um"], unit["rf_unit_l_um"])
    found = devices(root, "tia_feedback")
    resistors = [device for device in found if device[2] == "rppd"]
    capacitors = [device for device in found if device[2] == "cap_cmim"]
    assert len(resistors) == 2 * (unit["rf_units"] + unit["rf_dummies"])
    assert len(capacitors) == 2 * (unit["cf_units"] + unit["cf_dummies"])
    assert {(model, um(v["w"]), um(v["l"])) for _, _, model, v in resistors} == {rppd}
    assert {(um(v["w"]), um(v["l"])) for *_, v in capacitors} == {(unit["cf_unit_um"],) * 2}
    assert Counter(nets[:2] for _, nets, _, _ in capacitors) == Counter(
        {("inp", "outp"): unit["cf_units"], ("inn", "outn"): unit["cf_units"],
         ("vss", "vss"): 2 * unit["cf_dummies"]})


def test_top_instantiates_the_four_cells(root):
    found = Counter((name, nets, model) for name, nets, model, _ in devices(root, "tia"))
    assert found == Counter({
        ("xpair", ("inp", "inn", "outp", "outn", "vss"), "tia_input_pair"): 1,
        ("xmirror", ("pb", "outp", "outn", "vdd"), "tia_load_mirror"): 1,
        ("xbias", ("pb", "vdd", "vss"), "tia_bias"): 1,
        ("xfeedback", ("inp", "inn", "outp", "outn", "vss"), "tia_feedback"): 1,
    })


def test_top_holds_the_same_cells_as_their_own_netlists(root):
    folder = root / "build" / "netlist"
    inside = subckts((folder / "tia.spice").read_text())
    for cell in [cell for cell in PORTS if cell != "tia"]:
        alone = subckts((folder / f"{cell}.spice").read_text())[cell]
        assert Counter(map(key, inside[cell])) == Counter(map(key, alone)), cell


# symbols and generated files

@pytest.mark.parametrize("cell", PORTS)
def test_symbol_pins_on_grid_in_port_order(root, cell):
    text = (root / "xschem" / f"{cell}.sym").read_text()
    assert "type=subcircuit" in text
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=\w+\}", text, re.M)
    assert [pin[4] for pin in pins] == PORTS[cell]
    for x1, y1, x2, y2, _ in pins:
        assert (float(x1) + float(x2)) / 2 % 10 == 0 and (float(y1) + float(y2)) / 2 % 10 == 0


def test_committed_schematics_are_the_generated_ones(root, tmp_path):
    subprocess.run([sys.executable, str(root / "xschem" / "tia_sch.py"), str(tmp_path)], check=True)
    for cell in GENERATED:
        assert (tmp_path / f"{cell}.sch").read_text() == (root / "xschem" / f"{cell}.sch").read_text(), cell


# build() on variants and its failures

def test_quarter_input_width_reaches_the_top_netlist(tmp_path, value):
    value["input"]["unit_w_um"] /= 4
    file = tmp_path / "quarter.toml"
    file.write_text(toml(value))
    netlist = build(tmp_path / "sch", file)
    cells = subckts(netlist.read_text())
    pair = cells["tia_input_pair"]
    assert len(pair) == 2 * (value["input"]["units"] + value["input"]["dummies"])
    assert {um(values["w"]) for *_, values in pair} == {round(value["input"]["unit_w_um"], 4)}
    assert f"from {file};" in (tmp_path / "sch" / "tia_input_pair.sch").read_text()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamError, match="missing"):
        build(tmp_path / "sch", tmp_path / "absent.toml")


def test_garbled_parameter_file_fails(root, tmp_path):
    with pytest.raises(ParamError, match="can't be read"):
        build(tmp_path / "sch", root / "tests" / "cases" / "garbled.toml")


def fake_xschem(folder, body):
    folder.mkdir()
    script = folder / "xschem"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return folder


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SchematicError, match="not on PATH"):
        build(tmp_path / "sch")


def test_xschem_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", "exit 3")))
    with pytest.raises(SchematicError, match="exited with 3"):
        build(tmp_path / "sch")


def test_netlist_without_tia_fails(tmp_path, monkeypatch):
    body = "echo '.subckt tia_bias pb vdd vss' > tia.spice"
    monkeypatch.setenv("PATH", str(fake_xschem(tmp_path / "bin", body)))
    with pytest.raises(SchematicError, match="no .subckt tia"):
        build(tmp_path / "sch")
