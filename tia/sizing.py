"""TIA sizing: a first cut from the gm/ID tables, then ngspice sweeps of the schematic.

Run as `python3 -m tia.sizing [PARAMS]` to write the parameter file.
"""

import math
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rhomatch import gmid, spice
from rhomatch.capacitor import least_side
from rhomatch.resistor import rppd_ohms

from . import bench, params, schematic

# currents at tt
HALF_CURRENT = 0.75e-3
SINK_RATIO = 4              # sink units per unit of the pair's diode side
LOAD_RATIO = 4              # load units per mirror diode unit
PAIR_CURRENT = HALF_CURRENT / (SINK_RATIO * LOAD_RATIO)

# supply current at tt: both halves, the pair's two branches and the sink
SUPPLY_TT = 2 * HALF_CURRENT + (2 + SINK_RATIO) * PAIR_CURRENT

# operating targets
PAIR_GM_ID = 14             # NMOS of the beta multiplier, moderate inversion for headroom
PMOS_PAIR_GM_ID = 10
K = 4
LOAD_VDSAT = 0.28           # 1.08 V less an output near 0.70 V, less the 50 mV margin and some spread
SS_HOT_CURRENT = 1.1        # allowance for a half current at ss_hot above its tt value
BIAS_LENGTH = 1.0
LOAD_LENGTH = 0.3
INPUT_LENGTH = 0.13
BIAS_UNIT_W = 5.0
INPUT_UNIT_W = 5.0

# rows the sweeps aim at, with margin for layout
BANDWIDTH_CORNER = "ss_hot"
TRANSIMPEDANCE_CORNER = "ss_lowr_hot"
TRANSIMPEDANCE_TARGET = 3150.0
COMMON_MODE_FLOOR = 0.60    # 50 mV above the port's 0.55 V
# dB on the schematic. The whole layout's wiring adds about 0.3 dB at ss_cold, and with
# 0.3 dB here the extracted step overshoot reached 11 % (doc/design.rst, Whole TIA layout)
PEAKING_TARGET = 0.15
INPUT_UNITS = (2, 3, 4, 5, 6, 8)
PAIR_UNITS = (2, 4, 6)
CF_SIDES = (1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0)   # above the kit's least unit, which is added

# devices that must stay saturated, and the corners where that is checked
SATURATED = {"xpair": "MIN", "xmirror": "MDIODE MLOAD", "xbias": "M1_ M2_ M3_ M4_ MSINK"}
HEADROOM_CORNERS = ("ss_hot", "ss_cold", "ff_hot_low")
HEADROOM = 0.05


class SizingError(RuntimeError):
    pass


def first_cut(value):
    """Unit counts and widths of the bias, the sink and the load from the tables at tt."""
    nmos = gmid.load("nmos", "tt")
    pmos = gmid.load("pmos", "tt")

    # beta multiplier
    diode = nmos.at(BIAS_LENGTH, gm_id=PAIR_GM_ID)
    diode_units = _even(PAIR_CURRENT / diode["id_per_um"] / BIAS_UNIT_W)
    density = PAIR_CURRENT / (diode_units * BIAS_UNIT_W)
    wide = _at_density(nmos, BIAS_LENGTH, density / K)
    resistance = (_at_density(nmos, BIAS_LENGTH, density)["vgs"] - wide["vgs"]) / PAIR_CURRENT
    unit = rppd_ohms(value["feedback"]["rf_unit_w_um"], value["feedback"]["rf_unit_l_um"])
    top = pmos.at(BIAS_LENGTH, gm_id=PMOS_PAIR_GM_ID)
    value["bias"].update(
        n_unit_w_um=BIAS_UNIT_W, n_unit_l_um=BIAS_LENGTH, n_unit_ng=1,
        diode_units=diode_units, k=K, sink_units=SINK_RATIO * diode_units,
        p_unit_w_um=BIAS_UNIT_W, p_unit_l_um=BIAS_LENGTH, p_unit_ng=1,
        p_units=_even(PAIR_CURRENT / top["id_per_um"] / BIAS_UNIT_W),
        rs_units=max(1, round(resistance / unit)))

    # load: the widest current of the 1.08 V corners is at ss_hot
    hot = gmid.load("pmos", "ss_hot")
    point = _at_vdsat(hot, LOAD_LENGTH, LOAD_VDSAT)
    width = HALF_CURRENT * SS_HOT_CURRENT / point["id_per_um"] / LOAD_RATIO
    value["load"].update(unit_w_um=float(math.ceil(width)), unit_l_um=LOAD_LENGTH, unit_ng=4,
                         diode_units=1, load_units=LOAD_RATIO)
    value["input"].update(unit_w_um=INPUT_UNIT_W, unit_l_um=INPUT_LENGTH, unit_ng=2)

    # The sense device is one pair unit, so it sinks about a quarter of the pair current at the
    # bias gate voltage, and the long pull-up gives a few uA at most. The kick then stays off at
    # every corner even with the pair in moderate inversion, where nb sits near 0.3 V.
    value["startup"].update(sense_w_um=BIAS_UNIT_W, sense_l_um=BIAS_LENGTH,
                            pullup_w_um=0.5, pullup_l_um=16.0, kick_w_um=1.0, kick_l_um=0.5)
    return value


def _even(units):
    """Nearest even count, at least 2, so both sides of a pair interleave evenly."""
    return max(2, 2 * round(units / 2))


def _at_density(table, length, density):
    """The table point at a current per um of width, by bisection on vgs."""
    rows = table.rows(length)
    low, high = rows[0]["vgs"], rows[-1]["vgs"]
    if not rows[0]["id_per_um"] <= density <= rows[-1]["id_per_um"]:
        raise SizingError(f"current density {density:.3g} A/um is outside the table at L = {length} um")
    for _ in range(60):
        middle = (low + high) / 2
        if table.at(length, vgs=middle)["id_per_um"] < density:
            low = middle
        else:
            high = middle
    return table.at(length, vgs=(low + high) / 2)


def _at_vdsat(table, length, vdsat):
    """The table point of highest current density whose vdss is at most vdsat."""
    best = None
    for row in table.rows(length):
        if row["vdss"] <= vdsat and (best is None or row["id_per_um"] > best["id_per_um"]):
            best = row
    if best is None:
        raise SizingError(f"no point at L = {length} um has vdss under {vdsat} V")
    return best


NOTES = {
    ("feedback", "rf_unit_w_um"): "rppd unit width, from equation 7.5 (doc/design.rst)",
    ("feedback", "rf_unit_l_um"): "rppd unit length",
    ("feedback", "rf_units"): "equal units in series for each half's Rf",
    ("feedback", "rf_dummies"): "dummy units at each end of the row, tied to vss",
    ("feedback", "cf_unit_um"): "side of a square cap_cmim unit",
    ("feedback", "cf_units"): "equal units in parallel for each half's Cf",
    ("feedback", "cf_dummies"): "dummy units at each end of the capacitor row, tied to vss",
    ("input", "units"): "units in parallel for each half",
    ("input", "dummies"): "dummy units at each end of the row, tied to vss",
    ("load", "diode_units"): "mirror diode, fed by the bias sink",
    ("load", "load_units"): "units in parallel for each half's load",
    ("load", "dummies"): "dummy units at each end of the row, tied to vdd",
    ("bias", "diode_units"): "diode side of the 1:K pair",
    ("bias", "k"): "the other side has k times the diode's units",
    ("bias", "sink_units"): "sink that feeds the load mirror's diode",
    ("bias", "p_units"): "units of each side of the PMOS pair",
    ("bias", "rs_units"): "rppd units of the feedback unit's size, in series",
    ("bias", "dummies"): "dummy units at each end of every row of the bias cell",
    ("startup", "sense_w_um"): "NMOS on the bias gate, pulls the start-up node low once running",
    ("startup", "pullup_w_um"): "weak PMOS, gate on vss, lifts the start-up node while off",
    ("startup", "kick_w_um"): "NMOS that pulls the PMOS pair's gate low while off",
}


def write(value, file):
    """The parameter file, with a line naming its writer."""
    lines = ["# TIA sizing, written by python3 -m tia.sizing from the gm/ID tables and",
             "# ngspice sweeps of the schematic. Values are per half unless named otherwise.", ""]
    for section, keys in params.SCHEMA.items():
        lines.append(f"[{section}]")
        for key, (kind, _) in keys.items():
            text = f"{key} = {kind(value[section][key])!r}"
            note = NOTES.get((section, key))
            lines.append(f"{text:<26}# {note}" if note else text)
        lines.append("")
    Path(file).write_text("\n".join(lines))
    params.load(file)


class Point:
    """One candidate of the parameter file, built and simulated in its own folder."""

    def __init__(self, value, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.file = self.folder / "tia.toml"
        write(value, self.file)
        self.netlist = schematic.build(self.folder / "schematic", self.file)

    def ac(self, corner):
        return bench.run("ac", corner, self.netlist, self.folder / f"ac_{corner}",
                         need=("zt_ohm", "f3db_mhz", "peaking_db", "vocm_v"))


def _variant(value, section, **change):
    copy = {name: dict(keys) for name, keys in value.items()}
    copy[section].update(change)
    return copy


def _sweep(value, section, key, choices, folder, corners, workers):
    """ac figures of every choice at every corner, as {choice: {corner: figures}}."""
    def one(choice):
        point = Point(_variant(value, section, **{key: choice}), Path(tempfile.mkdtemp(dir=folder)))
        return choice, {corner: point.ac(corner) for corner in corners}
    with ThreadPoolExecutor(workers or spice.workers(len(choices))) as pool:
        return dict(pool.map(one, choices))


def size(folder, workers=None, log=print):
    """The sized parameter values, from the tables and the sweeps.

    workers is the size of each sweep's pool; by default the cores this process may use,
    no more than the sweep's runs.
    """
    value = first_cut(params.load())
    every = list(bench.corners())
    log(f"first cut: bias {value['bias']}, load {value['load']}")

    # pair current: Rs comes in whole units, so the pair's width sets the current instead
    def pair(units):
        return _variant(value, "bias", diode_units=units, sink_units=SINK_RATIO * units)
    runs = {}
    with ThreadPoolExecutor(workers or spice.workers(len(PAIR_UNITS))) as pool:
        for units, figures in zip(PAIR_UNITS, pool.map(
                lambda units: Point(pair(units), Path(folder) / f"pair_{units}").ac("tt"), PAIR_UNITS)):
            runs[units] = figures
            log(f"pair units {units}: supply {figures['idd_ma']:.3f} mA at tt")
    value = pair(pick_pair(runs, SUPPLY_TT))

    # two passes, because Cf and the input width move each other's optimum
    for _ in range(2):
        value = _input_width(value, folder, every, workers, log)
        value = _feedback(value, folder, every, workers, log)
    return value


def _input_width(value, folder, every, workers, log):
    """Widest bandwidth at ss_hot that keeps the output common mode above its floor."""
    sweep = _sweep(value, "input", "units", INPUT_UNITS, folder, every, workers)
    for units, figures in sweep.items():
        log(f"input units {units}: f3db {figures[BANDWIDTH_CORNER]['f3db_mhz']:.0f} MHz at {BANDWIDTH_CORNER}, "
            f"lowest common mode {min(f['vocm_v'] for f in figures.values()):.3f} V")
    return _variant(value, "input", units=pick_input(sweep))


def _feedback(value, folder, every, workers, log):
    """Fewest Rf units for the transimpedance, then the smallest Cf unit for the peaking."""
    sweep = _sweep(value, "feedback", "rf_units", (3, 4, 5, 6), folder, [TRANSIMPEDANCE_CORNER], workers)
    for units, figures in sweep.items():
        log(f"rf units {units}: Zt {figures[TRANSIMPEDANCE_CORNER]['zt_ohm']:.0f} ohm at {TRANSIMPEDANCE_CORNER}")
    value = _variant(value, "feedback", rf_units=pick_rf(sweep))

    sweep = _sweep(value, "feedback", "cf_unit_um", (least_side(),) + CF_SIDES, folder, every, workers)
    for side, figures in sweep.items():
        worst = max(figures, key=lambda corner: figures[corner]["peaking_db"])
        log(f"cf unit {side} um: peaking {figures[worst]['peaking_db']:.2f} dB at {worst}, "
            f"f3db {figures[BANDWIDTH_CORNER]['f3db_mhz']:.0f} MHz at {BANDWIDTH_CORNER}")
    return _variant(value, "feedback", cf_unit_um=pick_cf(sweep))


def pick_pair(runs, target):
    """Pair units whose supply current at tt lies nearest the target (A)."""
    if not runs:
        raise SizingError("no pair width was simulated")
    return min(runs, key=lambda units: abs(runs[units]["idd_ma"] * 1e-3 - target))


def pick_input(sweep, corner=BANDWIDTH_CORNER, floor=COMMON_MODE_FLOOR):
    """Input units of widest bandwidth at corner among those whose common mode stays above floor."""
    allowed = [units for units, figures in sweep.items()
               if min(f["vocm_v"] for f in figures.values()) >= floor]
    if not allowed:
        raise SizingError(f"no input width keeps the output common mode above {floor} V at every corner")
    return max(allowed, key=lambda units: sweep[units][corner]["f3db_mhz"])


def pick_rf(sweep, corner=TRANSIMPEDANCE_CORNER, target=TRANSIMPEDANCE_TARGET):
    """Fewest Rf units that reach the target transimpedance at corner."""
    enough = [units for units, figures in sweep.items() if figures[corner]["zt_ohm"] >= target]
    if not enough:
        raise SizingError(f"no Rf reaches {target} ohm at {corner}")
    return min(enough)


def pick_cf(sweep, target=PEAKING_TARGET):
    """Smallest Cf unit whose peaking stays at or under target at every corner."""
    calm = [side for side, figures in sweep.items()
            if max(f["peaking_db"] for f in figures.values()) <= target]
    if not calm:
        raise SizingError(f"no Cf unit holds the peaking to {target} dB")
    return min(calm)


def margins(netlist, corner, folder):
    """VDS - Vdsat in volts of every device that must be saturated, by hierarchical name."""
    devices = saturated_devices(netlist)
    lines = ["* saturation margins", "xdut inp inn outp outn vdd 0 tia", "vdd vdd 0 {vdd}",
             "cpdp inp 0 200f", "cpdn inn 0 200f", ".control", "op"]
    for index, (path, kind) in enumerate(devices):
        device = f"@n.xdut.{path}.nsg13_lv_{kind}"
        lines.append(f"let margin{index} = abs({device}[vds]) - abs({device}[vdss])")
        lines.append(f"print margin{index}")
    lines += [".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "margins.sp"
    deck.write_text("\n".join(lines))
    values = bench.run(deck, corner, netlist, folder)
    result = {}
    for index, (path, _) in enumerate(devices):
        name = f"margin{index}"
        if name not in values:
            raise SizingError(f"no saturation margin printed for {path} at {corner}")
        result[path] = values[name]
    return result


def saturated_devices(netlist):
    """(path, nmos or pmos) of the pair, load and bias devices in a hierarchical tia netlist."""
    cells = _subckts(Path(netlist).read_text())
    if "tia" not in cells:
        raise SizingError(f"{netlist} holds no .subckt tia")
    found = []
    for line in cells["tia"]:
        words = line.split()
        instance, cell = words[0].lower(), words[-1].lower()
        if instance not in SATURATED:
            continue
        if cell not in cells:
            raise SizingError(f"{netlist} has no .subckt {cell} for {instance}")
        prefixes = SATURATED[instance].lower().split()
        for device in cells[cell]:
            parts = device.split()
            model = next((word for word in parts if word.startswith("sg13_lv_")), None)
            name = parts[0].lower()
            if model is None:
                continue
            if prefixes and not any(name.startswith("x" + prefix) or name.startswith(prefix) for prefix in prefixes):
                continue
            found.append((f"{instance}.{name}", model.split("_")[-1]))
    if not found:
        raise SizingError(f"no saturated device found in {netlist}")
    return found


def _subckts(text):
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and not words[0].startswith("."):
            cells[name].append(line)
    return cells


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else params.path()
    with tempfile.TemporaryDirectory() as folder:
        value = size(folder)
    write(value, target)
    print(f"wrote {target}")
    with open(target, "rb") as file:
        print(tomllib.load(file))


if __name__ == "__main__":
    main(sys.argv)
