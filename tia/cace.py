"""The TIA's CACE table, written from the locked limits, and CACE's runs at the lock's corners.

    python3 -m tia.cace table                 writes cace/tia.yaml from signoff/tia.limits.toml
    python3 -m tia.cace run SOURCE [CORNER]   runs CACE on the schematic or on the extracted
                                              netlist (rcx) at one corner of the lock, or at all

The table holds a parameter for every row of the specification, each with the row's limit
read from the limits file here, so no limit is typed twice. CACE enumerates every
combination of its conditions, while the lock names seven corners, each a set of process,
resistor and capacitor corners, supply and temperature. So a run writes a copy of the table
for one corner of the lock, with each condition set to that corner's value, and runs CACE
on it. The extracted netlist is the one that signoff signs off (build/pex/tia.spice),
handed to CACE as its rcx netlist.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import yaml

from rhomatch import spice
from rhomatch.kit import KitError
from tia.decks import PLACEHOLDER

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tia.limits.toml"
TABLE = ROOT / "cace" / "tia.yaml"
TEMPLATES = ROOT / "cace" / "templates"
WORK = ROOT / "build" / "cace"
EXTRACTED = ROOT / "build" / "pex" / "tia.spice"
SCHEMATIC = ROOT / "build" / "netlist" / "tia.spice"
LAYOUT = ROOT / "build" / "gds" / "tia.gds"
CACE_VERSION = "2.13.0"
SOURCES = ("schematic", "rcx")

# the port table of the plan (architecture, Ports)
PINS = [
    ("inp", "signal", "input", "photodiode current input of the P half, DC level set by the TIA"),
    ("inn", "signal", "input", "photodiode current input of the N half, DC level set by the TIA"),
    ("outp", "signal", "output", "differential output, common mode 0.55 V to 0.8 V, loaded by 50 fF"),
    ("outn", "signal", "output", "differential output, common mode 0.55 V to 0.8 V, loaded by 50 fF"),
    ("vdd", "power", "inout", "supply, 1.08 V to 1.32 V"),
    ("vss", "ground", "inout", "substrate and ground"),
]

# signoff's figure (BENCH.NAME) and the result that the bench's cace_output writes for CACE
RESULTS = {
    "ac.zt_ohm": "zt",
    "ac.f3db_mhz": "f3db",
    "ac.peaking_db": "peaking",
    "ac.idd_ma": "idd",
    "noise.in_rms_na": "in_rms",
    "offset.vod_mv": "vod",
    "offset.vod_abs_mv": "vod_abs",
    "supply.startup_ns": "startup",
    "supply.psrr_db": "psrr",
    "step.overshoot_pct": "overshoot",
}

# the lock's units as CACE writes them; CACE reads the bench's values in SI units and shows
# them in these, so its summary is in the lock's units
UNITS = {"ohm": "Ω", "um2": "µm²"}

# conditions of a corner of the lock, as the templates name them
CONDITIONS = [
    # name, key of the lock's corner, description, unit
    ("vdd", "vdd", "supply voltage", "V"),
    ("temperature", "temp", "ambient temperature", "°C"),
    ("corner", "process", "MOS process corner", None),
    ("res_corner", "res", "rppd corner", None),
    ("cap_corner", "cap", "cap_cmim corner", None),
]

# the node that the supply bench holds at start-up, in each netlist: klayout-pex's netlist is
# flat, and rhomatch.kpex gives the bias's inner node its schematic name as xbias_nb
HELD_NODE = {"schematic": "xdut.xbias.nb", "rcx": "xdut.xbias_nb"}


class CaceError(RuntimeError):
    pass


class RunError(CaceError):
    """CACE itself is missing, of another version, or failed; the plain runner may stand in.

    Any other CaceError (a missing or replaced netlist, a netlist that is not signoff's) is
    the project's, and no runner stands in for it."""


def limits(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CaceError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CaceError(f"limits file {path} can't be read: {error}") from None


def corners(lock):
    table = {corner["name"]: corner for corner in lock.get("corner", [])}
    if "tt" not in table:
        raise CaceError("the limits file names no corner tt")
    return table


def template_variables(bench, templates=TEMPLATES):
    """The values that a template's cace_output writes, in the file's order."""
    path = Path(templates) / f"tb_{bench}.sch"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CaceError(f"template {path} is missing") from None
    match = re.search(r"^echo ((?:\$&cace_\w+ ?)+)> CACE\\\{simpath\\\}/", text, re.M)
    if not match:
        raise CaceError(f"{path.name} writes no line of values for CACE")
    return [name[len("$&cace_"):] for name in match.group(1).split()]


def unit(row):
    return UNITS.get(row.get("unit", ""), row.get("unit", ""))


def parameter(row, templates=TEMPLATES, work="build/cace"):
    """CACE's parameter for one row of the specification."""
    figure = row["figure"]
    bench, _, name = figure.partition(".")
    about = row["about"]
    if figure == "tia.area_um2":
        tool = {"magic_area": {}}
        result = "area"
    elif figure in RESULTS:
        result = RESULTS[figure]
        variables = template_variables(bench, templates)
        if result not in variables:
            raise CaceError(f"tb_{bench}.sch writes no {result} for the row {row['name']}")
        tool = {"ngspice": {"template": f"tb_{bench}.sch", "format": "ascii", "suffix": ".data",
                            "variables": variables,
                            "spiceinit_path": f"{work}/spiceinit"}}
    else:
        raise CaceError(f"the row {row['name']} reads {figure}, which no CACE result gives")

    spec = {"display": row["name"], "unit": unit(row)}
    if "samples" in row:
        # CACE runs the bench without mismatch; the row itself is signoff's
        about += (f"; CACE runs the bench without mismatch, and the row is judged by signoff"
                  f" over {row['samples']} mismatch samples")
        spec["typical"] = {"value": "any"}
    else:
        for key, entry in (("min", "minimum"), ("max", "maximum")):
            if key in row:
                spec[entry] = {"value": row[key], "fail": not row.get("stretch", False)}
        if "minimum" not in spec and "maximum" not in spec:
            raise CaceError(f"the row {row['name']} has no limit")
        spec["typical"] = {"value": "any"}
    if row.get("stretch"):
        about += "; a stretch row, shown and not judged"
    return {"display": row["name"], "description": about, "tool": tool, "spec": {result: spec}}


def default_conditions(corner, held_node):
    conditions = {}
    for name, key, description, unit_name in CONDITIONS:
        entry = {"description": description, "display": name}
        if unit_name:
            entry["unit"] = unit_name
        entry["typical"] = corner[key]
        conditions[name] = entry
    conditions["held_node"] = {"description": "node of the bias held at zero current until the supply ramp ends",
                               "display": "held node", "typical": held_node}
    return conditions


def table(lock=None, corner="tt", source="schematic", root="..", templates=TEMPLATES, work=WORK):
    """The CACE table at one corner of the lock; root is the project's, seen from the table's folder."""
    work = Path(os.path.relpath(Path(work).resolve(), ROOT)).as_posix()
    lock = lock if lock is not None else limits()
    rows = lock.get("spec", [])
    if not rows:
        raise CaceError("the limits file has no [[spec]] row")
    named = corners(lock)
    if corner not in named:
        raise CaceError(f"the lock has no corner {corner}")
    return {
        "name": "tia",
        "description": "differential shunt-feedback TIA for a lidar receiver, built with rhomatch",
        "PDK": lock.get("kit", "ihp-sg13g2"),
        "cace_format": 5.2,
        "authorship": {"designer": "rhomatch", "company": "rhomatch", "license": "Apache 2.0"},
        "paths": {"root": root, "schematic": "xschem", "netlist": f"{work}/netlist",
                  "templates": "cace/templates", "layout": "build/gds",
                  "runs": f"{work}/runs", "documentation": f"{work}/docs"},
        "pins": {name: {"description": about, "type": kind, "direction": direction}
                 for name, kind, direction, about in PINS},
        "default_conditions": default_conditions(named[corner], HELD_NODE[source]),
        "parameters": {row["name"]: parameter(row, templates, work) for row in rows},
    }


HEADER = ("# generated by python3 -m tia.cace table from signoff/tia.limits.toml and the\n"
          "# templates in cace/templates; do not edit. Its conditions are the lock's tt corner;\n"
          "# make datasheet runs a copy of it at each corner of the lock.\n")


def dump(data):
    return yaml.safe_dump(data, sort_keys=False, allow_unicode=True, width=100)


def write_table(path=TABLE):
    Path(path).write_text(HEADER + dump(table()), encoding="utf-8")
    return path


def spiceinit(folder):
    """The file that the table names for CACE's ngspice runs: rhomatch.spice's, one thread a run."""
    try:
        return spice.spiceinit(folder, "spiceinit")
    except (KitError, spice.SpiceError) as error:
        raise CaceError(str(error)) from None


def summary(run_path):
    """The summary.md of the one CACE run in run_path."""
    found = sorted(Path(run_path).glob("RUN_*/summary.md"))
    if len(found) != 1:
        raise CaceError(f"{run_path} holds {len(found)} CACE summaries, not one")
    return found[0]


def run(source, corner, jobs=None, work=WORK, executable=None, runner="cace", parameters=None):
    """CACE, or the plain runner, on one netlist at one corner of the lock.

    Returns the exit code (0 every row passes, 2 a row fails) and the summary. parameters
    names the table's parameters to run, all when None. jobs is CACE's count of runs at once,
    by default the cores this process may use, no more than the parameters.
    """
    if source not in SOURCES:
        raise CaceError(f"no netlist source {source}; the sources are {', '.join(SOURCES)}")
    if runner not in ("cace", "plain"):
        raise CaceError(f"no runner {runner}")
    if runner == "cace":
        executable = executable or cace_command()
        found = version(executable)
        if found != CACE_VERSION:
            raise RunError(f"{executable} is CACE {found}, not the pinned {CACE_VERSION}")
    work = Path(work)
    folder = work / "tables" / source / corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    data = table(corner=corner, source=source, root=os.path.relpath(ROOT, folder.resolve()), work=work)
    sheet = folder / "tia.yaml"
    sheet.write_text(HEADER.replace("Its conditions are the lock's tt corner",
                                    f"Its conditions are the lock's {corner} corner") + dump(data),
                     encoding="utf-8")
    if source == "rcx":
        for path in (EXTRACTED, LAYOUT):
            if not path.is_file():
                raise CaceError(f"{path} is missing; run make pex")
        # CACE extracts again with Magic when its rcx netlist is older than the layout; a
        # copy made now is newer, and is compared after the run
        given = work / "netlist" / "rcx" / "tia.spice"
        given.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(EXTRACTED, given)
    runs = work / "runs" / source / corner
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    if parameters is not None:
        unknown = [name for name in parameters if name not in data["parameters"]]
        if unknown:
            raise CaceError(f"the table has no parameter {', '.join(unknown)}")
    if runner == "plain":
        if parameters is not None:
            data["parameters"] = {name: data["parameters"][name] for name in parameters}
        dut = SCHEMATIC if source == "schematic" else EXTRACTED
        if not dut.is_file():
            raise CaceError(f"{dut} is missing; run make")
        return plain_run(data, source, runs, dut, env), summary(runs)
    jobs = jobs or spice.workers(len(parameters if parameters is not None else data["parameters"]))
    command = [executable, str(sheet.resolve()), "-j", str(jobs), "-s", source,
               "--run-path", str(runs.resolve()), "--no-progress-bar"]
    if parameters is not None:
        command += ["-p", *parameters]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    (runs / "cace.out").write_text(result.stdout + result.stderr)
    if source == "rcx" and given.read_bytes() != EXTRACTED.read_bytes():
        raise CaceError("CACE replaced the extracted netlist it was given; see "
                        f"{(runs / 'cace.out').relative_to(ROOT)}")
    # CACE netlists the schematic itself; it must be the netlist that signoff reads
    written = work / "netlist" / "schematic" / "tia.spice"
    if source == "schematic" and (not written.is_file() or not SCHEMATIC.is_file()
                                  or written.read_bytes() != SCHEMATIC.read_bytes()):
        raise CaceError(f"CACE's schematic netlist {written} is not {SCHEMATIC.relative_to(ROOT)}; run make netlist")
    if result.returncode not in (0, 2):
        raise RunError(f"CACE failed on {source} at {corner} (exit {result.returncode}); see "
                        f"{(runs / 'cace.out').relative_to(ROOT)}")
    return result.returncode, summary(runs)


# the plain ngspice runner, for a machine where CACE does not install: it reads the same
# table, fills the same templates, netlists them with xschem as CACE does and writes a summary
# in the layout of CACE's, so that the datasheet reads either
PLAIN = "the plain ngspice runner of tia.cace"


def fill(text, values):
    """A template with each CACE\\{name\\} replaced; a name without a value is an error."""
    def value(match):
        name = match.group(1)
        if name not in values:
            raise CaceError(f"no value for CACE\\{{{name}\\}}")
        return str(values[name])
    return PLACEHOLDER.sub(value, text)


def plain_ngspice(sheet, name, folder, dut, env):
    """One ngspice parameter of the table at its typical conditions: {variable: value}."""
    config = sheet["parameters"][name]["tool"]["ngspice"]
    template = TEMPLATES / config["template"]
    folder.mkdir(parents=True, exist_ok=True)
    values = {key: entry["typical"] for key, entry in sheet["default_conditions"].items()}
    stem = Path(config["template"]).stem
    values.update({"PDK_ROOT": env["PDK_ROOT"], "PDK": env["PDK"], "DUT_path": str(dut),
                   "simpath": str(folder.resolve()), "filename": stem, "N": 0})
    (folder / config["template"]).write_text(fill(template.read_text(), values))
    symbol = (ROOT / "xschem" / "tia.sym").read_text()
    (folder / "tia.sym").write_text(symbol.replace("type=subcircuit", "type=primitive"))
    rcfile = Path(env["PDK_ROOT"]) / env["PDK"] / "libs.tech" / "xschem" / "xschemrc"
    command = ["xschem", "-n", "-s", "-r", "-x", "-q", "--rcfile", str(rcfile),
               "-o", str(folder.resolve()), "-N", f"{stem}.spice", config["template"]]
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    deck = folder / f"{stem}.spice"
    if result.returncode != 0 or not deck.is_file():
        raise CaceError(f"xschem did not netlist {folder / config['template']}")
    # rhomatch.spice runs it, with the same .spiceinit as CACE's runs and each analysis bounded
    try:
        spice.run(deck.read_text(), folder)
    except (KitError, spice.SpiceError) as error:
        raise CaceError(f"ngspice failed on {deck}: {error}") from None
    data = folder / f"{stem}_0{config.get('suffix', '.data')}"
    if not data.is_file():
        raise CaceError(f"ngspice wrote no {data.name} from {deck}; see {folder / 'run.out'}")
    words = data.read_text().split()
    variables = config["variables"]
    if len(words) != len(variables):
        raise CaceError(f"{data} holds {len(words)} values for {len(variables)} variables")
    try:
        return {variable: float(word) for variable, word in zip(variables, words) if variable}
    except ValueError:
        raise CaceError(f"{data} holds a value that is not a number: {' '.join(words)}") from None


def plain_area():
    """The layout's bounding box in m2, for the area row."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(LAYOUT))
    box = layout.top_cell().dbbox()
    return box.width() * box.height() * 1e-12


# the lock's units in SI, for the plain runner's summary (CACE has its own conversion)
SI = {"Ω": 1.0, "MHz": 1e6, "dB": 1.0, "nA": 1e-9, "mA": 1e-3, "mV": 1e-3, "ns": 1e-9,
      "%": 1e-2, "µm²": 1e-12, "": 1.0}


def plain_summary(sheet, results, source):
    """A summary in the layout of CACE's, from {row: value in SI units or None}."""
    lines = [f"# Summary of {PLAIN} for tia", "", f"**netlist source**: {source}", "",
             "| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value"
             " | Max Limit | Max Value | Status |",
             "| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | :--: |"]
    for name, parameter in sheet["parameters"].items():
        (result, spec), = parameter["spec"].items()
        unit_name = spec.get("unit", "")
        if unit_name not in SI:
            raise CaceError(f"the plain runner has no scale for the unit {unit_name!r}")
        value = results.get(name)
        shown = "\u200b" if value is None else f"{value / SI[unit_name]:.3f} {unit_name}".strip()
        cells = {"minimum": ["\u200b", "\u200b"], "typical": ["\u200b", "\u200b"],
                 "maximum": ["\u200b", "\u200b"]}
        status = "Skip" if value is None else "Pass"
        for entry in cells:
            if entry not in spec:
                continue
            limit = spec[entry]["value"]
            cells[entry] = [f"{limit} {unit_name}".strip() if limit != "any" else "any", shown]
            if value is not None and limit != "any" and spec[entry].get("fail", entry != "typical"):
                scaled = float(limit) * SI[unit_name]
                if (entry == "minimum" and value < scaled) or (entry == "maximum" and value > scaled):
                    status = "Fail"
        tool = next(iter(parameter["tool"]))
        lines.append(" | ".join(["", name, tool, result, *cells["minimum"], *cells["typical"],
                                 *cells["maximum"], status, ""]).strip())
    return "\n".join(lines) + "\n"


def plain_run(sheet, source, runs, dut, env):
    """Every parameter of the table at its conditions; returns 0, or 2 when a row fails."""
    results = {}
    for name, parameter in sheet["parameters"].items():
        tool = next(iter(parameter["tool"]))
        if tool == "magic_area":
            results[name] = None if source == "schematic" else plain_area()
            continue
        if tool != "ngspice":
            raise CaceError(f"the plain runner has no tool {tool}")
        (result, _), = parameter["spec"].items()
        values = plain_ngspice(sheet, name, Path(runs) / "parameters" / name / "run_0", dut, env)
        if result not in values:
            raise CaceError(f"the bench of {name} wrote no {result}")
        results[name] = values[result]
    text = plain_summary(sheet, results, source)
    folder = Path(runs) / "RUN_plain"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.md").write_text(text, encoding="utf-8")
    return 2 if "| Fail |" in text else 0


def main(argv):
    try:
        if argv[1:] == ["table"]:
            write_table()
            # the table names this file for its ngspice runs
            WORK.mkdir(parents=True, exist_ok=True)
            spiceinit(WORK)
            return 0
        if len(argv) in (3, 4) and argv[1] == "run":
            source = argv[2]
            names = [argv[3]] if len(argv) == 4 else list(corners(limits()))
            index_path = WORK / "runs" / "index.json"
            index = json.loads(index_path.read_text()) if index_path.is_file() else {}
            missing = ROOT / "build" / "venv" / ".cace_missing"
            for corner in names:
                note = None
                if missing.is_file():
                    note = f"CACE did not install ({missing.read_text().strip()})"
                else:
                    try:
                        code, path = run(source, corner)
                        runner = f"CACE {version()}"
                    except RunError as error:
                        note = f"CACE failed on {source} at {corner}: {error}"
                if note:
                    print(f"tia.cace: {note}; the plain ngspice runner runs instead", file=sys.stderr)
                    code, path = run(source, corner, runner="plain")
                    runner = PLAIN
                index.setdefault(source, {})[corner] = {"exit": code, "runner": runner, "note": note,
                                                        "summary": str(path.relative_to(ROOT))}
                print(f"{runner} on {source} at {corner}: exit {code}, {path.relative_to(ROOT)}")
            index_path.parent.mkdir(parents=True, exist_ok=True)
            index_path.write_text(json.dumps(index, indent=1, sort_keys=True))
            return 0
    except CaceError as error:
        print(f"tia.cace: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


def cace_command():
    """CACE beside this Python (the project's venv), else on PATH."""
    beside = Path(sys.executable).parent / "cace"
    found = str(beside) if beside.exists() else shutil.which("cace")
    if not found:
        raise RunError("cace is not installed; run make setup")
    return found


def version(executable=None):
    executable = executable or cace_command()
    try:
        result = subprocess.run([executable, "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(f"{executable} is missing") from None
    match = re.search(r"\d+\.\d+\.\d+", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise RunError("cace --version printed no version")
    return match.group(0)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
