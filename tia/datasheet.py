"""The TIA's datasheet, written from CACE's summaries and signoff's report.json.

    python3 -m tia.datasheet --run TEXT [--report FILE] [--runs DIR] [--out FILE] [--plots DIR]

It reads the index that `python3 -m tia.cace run` leaves in build/cace/runs, CACE's
summary.md of each netlist at each corner of the lock, and signoff's report.json, and writes
an reStructuredText datasheet with the port table, the corners, each row's limit with its
least, typical (tt) and greatest value over the corners on the schematic and on the
extracted netlist, signoff's figure for the row, and three plots at tt. A missing summary, a
row of a summary that can't be read, and a row of the specification that the CACE table
has no parameter for are errors.
"""

import argparse
import importlib.util
import json
import re
import sys
import textwrap
from pathlib import Path

import yaml

from tia import cace

ROOT = cace.ROOT
REPORT = ROOT / "build" / "signoff" / "tia" / "report.json"
RUNS = cace.WORK / "runs"
EMPTY = {"", "\u200b"}

# the plots at tt: (file, parameter, bench's curve file, x label, y label, y scale)
PLOTS = [
    ("zt.png", "transimpedance", "zt_curve.txt", "frequency (Hz)", "|Zt| (ohm)", 1.0),
    ("step.png", "overshoot", "step_curve.txt", "time (ns)", "Vod (mV) for a 10 uA step at 1 ns", 1e3),
    ("noise.png", "noise", "noise_curve.txt", "frequency (Hz)", "input noise (pA/sqrt(Hz))", 1e12),
]


class DatasheetError(RuntimeError):
    pass


def number(text, unit, where):
    """'3871.460 Ω' as 3871.46, when its unit is unit."""
    match = re.fullmatch(r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)(?: (\S+))?", text.strip())
    if not match:
        raise DatasheetError(f"{where}: value {text!r} can't be read")
    if (match.group(2) or "") != unit:
        raise DatasheetError(f"{where}: value {text!r} is not in {unit or 'no unit'}")
    return float(match.group(1))


def read_summary(path, parameters, partial=False):
    """{row: (value or None, status)} from one CACE summary.md; parameters maps row to (result, unit).

    With partial, rows outside parameters are passed over, as in a run of some parameters."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"CACE summary {path} is missing") from None
    return read_summary_text(text, parameters, path, partial)


def read_summary_text(text, parameters, path="the summary", partial=False):
    found = {}
    table = [line for line in text.splitlines() if line.startswith("|")]
    if len(table) < 2 or "Parameter" not in table[0]:
        raise DatasheetError(f"{path}: no CACE summary table")
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 10:
            raise DatasheetError(f"{path}: a row of {len(cells)} cells, not 10: {line.strip()}")
        row, _tool, result, *_limits, status = cells
        typical = cells[6]
        if row not in parameters:
            if partial:
                continue
            raise DatasheetError(f"{path}: row {row!r} is no parameter of the table")
        expected, unit = parameters[row]
        if result != expected:
            raise DatasheetError(f"{path}: row {row} gives {result!r}, not {expected}")
        word = status.split()[0] if status.split() else ""
        if word not in ("Pass", "Fail", "Skip"):
            raise DatasheetError(f"{path}: row {row} has status {status!r}")
        if word == "Skip":
            value = None
        elif typical in EMPTY:
            raise DatasheetError(f"{path}: row {row} has no typical value")
        else:
            value = number(typical, unit, f"{path}: row {row}")
        if row in found:
            raise DatasheetError(f"{path}: row {row} is there twice")
        found[row] = (value, word.lower())
    missing = [row for row in parameters if row not in found]
    if missing:
        raise DatasheetError(f"{path}: no row for {', '.join(missing)}")
    return found


def table_parameters(sheet, lock):
    """{row: (result, unit)} of the CACE table, which must hold every row of the specification."""
    try:
        data = yaml.safe_load(Path(sheet).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DatasheetError(f"CACE table {sheet} is missing") from None
    except yaml.YAMLError as error:
        raise DatasheetError(f"CACE table {sheet} can't be read: {error}") from None
    parameters = (data or {}).get("parameters") or {}
    found = {}
    for row in lock.get("spec", []):
        name = row["name"]
        if name not in parameters:
            raise DatasheetError(f"the row {name} of the specification has no CACE parameter in {sheet}")
        spec = parameters[name].get("spec") or {}
        if len(spec) != 1:
            raise DatasheetError(f"CACE parameter {name} gives {len(spec)} results, not one")
        (result, entry), = spec.items()
        found[name] = (result, entry.get("unit", ""))
    return found


def signoff_rows(report):
    """{row: (figure, where, status)} from signoff's report.json."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise DatasheetError("the report holds no spec check")
    spec = checks["spec"]
    figures = report.get("figures") or {}
    pattern = re.compile(r"(?P<value>\S+) \S+ \((?:at least|at most) [^)]*\) at (?P<where>[^;]+)")
    rows = {}
    for item in spec.get("items", []):
        if item.get("name") == "corners":
            continue
        match = pattern.match(item.get("text", ""))
        if match is None or "status" not in item:
            raise DatasheetError(f"spec item not read: {item!r}")
        rows[item["name"]] = (match.group("where"), "met" if item["status"] == "pass" else item["status"])
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w[\w ]*): (.*)$", note)
        if match is None:
            continue
        found = pattern.match(match.group(3))
        if found is None:
            raise DatasheetError(f"spec note not read: {note!r}")
        rows[match.group(1)] = (found.group("where"), f"{match.group(2)} (stretch)")
    result = {}
    for name, (where, status) in rows.items():
        key = f"spec.{name}"
        if key not in figures:
            raise DatasheetError(f"the report has no figure {key}")
        result[name] = (float(figures[key]), where, status)
    return result


def extraction(report):
    """The extraction of the top cell that signoff signed off, by scripts/extraction_report.py."""
    spec = importlib.util.spec_from_file_location("extraction_report", ROOT / "scripts" / "extraction_report.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        found = module.rows(report, ROOT / "signoff" / "tia.toml")
    except module.ReportError as error:
        raise DatasheetError(f"extraction not read from the report: {error}") from None
    for cell, tool, *_ in found:
        if cell == "tia":
            return tool
    raise DatasheetError("the report's pex check lists no tia")


def paragraph(text, width=90):
    return textwrap.wrap(text, width=width, break_long_words=False, break_on_hyphens=False)


def figure(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def spread(values, row_corners):
    """Least, tt and greatest over the row's corners."""
    picked = [values[corner] for corner in row_corners if values.get(corner) is not None]
    if not picked:
        return "--", "--", "--"
    return figure(min(picked)), figure(values.get("tt")), figure(max(picked))


def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def curves(run_path, parameter, name):
    found = sorted(Path(run_path).glob(f"RUN_*/parameters/{parameter}/run_0/{name}"))
    if len(found) != 1:
        raise DatasheetError(f"{run_path}: {len(found)} files {parameter}/run_0/{name}, not one")
    xs, ys = [], []
    for line in found[0].read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            x, y = float(words[0]), float(words[1])
        except ValueError:
            raise DatasheetError(f"{found[0]}: line not read: {line!r}") from None
        xs.append(x)
        ys.append(y)
    return xs, ys


def plots(runs, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for file, parameter, name, xlabel, ylabel, scale in PLOTS:
        figure_, axes = pyplot.subplots(figsize=(5, 3), dpi=80)
        for source, label, style in (("schematic", "schematic", "--"), ("rcx", "extracted", "-")):
            xs, ys = curves(Path(runs) / source / "tt", parameter, name)
            if file == "step.png":
                xs = [x * 1e9 for x in xs]
            axes.plot(xs, [y * scale for y in ys], style, label=label)
        if file != "step.png":
            axes.set_xscale("log")
        if file == "noise.png":
            axes.set_yscale("log")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
        figure_.tight_layout()
        figure_.savefig(folder / file, metadata={"Software": None})
        pyplot.close(figure_)
        written.append(folder / file)
    return written


def read_runs(runs, parameters, corners):
    """{source: {corner: summary}} of CACE's runs on both netlists at the given corners, with
    the runners and the notes that the index names; a run missing from the index is an error."""
    try:
        index = json.loads((Path(runs) / "index.json").read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{Path(runs) / 'index.json'} is missing; run make cace-runs") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{Path(runs) / 'index.json'} can't be read: {error}") from None
    values, runners, notes = {}, set(), []
    for source in cace.SOURCES:
        values[source] = {}
        for corner in corners:
            entry = (index.get(source) or {}).get(corner)
            if entry is None:
                raise DatasheetError(f"no CACE run on {source} at {corner}; run make cace-runs")
            if not entry.get("runner") or "summary" not in entry:
                raise DatasheetError(f"the index names no runner or summary for {source} at {corner}")
            runners.add(entry["runner"])
            if entry.get("note"):
                notes.append(entry["note"])
            values[source][corner] = read_summary(ROOT / entry["summary"], parameters)
    return values, runners, notes


def failures(values):
    """'row at corner on source' for every row whose status is a fail."""
    return [f"{row} at {corner} on {source}" for source, by_corner in values.items()
            for corner, summary in by_corner.items() for row, (_, status) in summary.items() if status == "fail"]


def verdict(corner, runs=RUNS, sheet=cace.TABLE, limits_path=cace.LIMITS):
    """CACE's own verdict at one corner of the lock on both netlists, as CI prints it."""
    lock = cace.limits(limits_path)
    if corner not in cace.corners(lock):
        raise DatasheetError(f"the lock has no corner {corner}")
    values, _, _ = read_runs(runs, table_parameters(sheet, lock), [corner])
    failed = failures(values)
    return (f"CACE's own verdict at {corner}: " +
            ("no row fails on either netlist." if not failed else "failed " + "; ".join(failed) + "."))


def write(run, report_path=REPORT, runs=RUNS, sheet=cace.TABLE, limits_path=cace.LIMITS, plot_folder=None,
          image_prefix="datasheet"):
    lock = cace.limits(limits_path)
    named = cace.corners(lock)
    parameters = table_parameters(sheet, lock)
    values, runners, notes = read_runs(runs, parameters, named)

    try:
        report = json.loads(Path(report_path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{report_path} is missing; run make signoff first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path} can't be read: {error}") from None
    signed = signoff_rows(report)
    tool = extraction(report)

    ran = " and ".join(sorted(runners))
    verdict = report.get("verdict", "not given")
    if verdict == "OPEN":
        verdict = "OPEN, all that failed being on signoff/pending"
    lines = [".. generated by python3 -m tia.datasheet (make datasheet) from CACE's summaries and",
             "   signoff's report.json; do not edit", "",
             "TIA datasheet", "=============", ""]
    lines += paragraph(f"Built from {run}. The characterisation ran with {ran}, on the schematic and on "
                       f"the extracted netlist that signoff signs off ({tool}), over the seven corners of "
                       "the lock, with the testbenches in ``cace/templates`` that signoff's decks are "
                       f"written from. Signoff's verdict for that run: {verdict}.")
    if notes:
        lines += [""] + paragraph("The plain ngspice runner ran where CACE did not: " + "; ".join(notes) + ".")
    lines += ["",
             "Ports", "-----", ""]
    lines += list_table(["Pin", "Type", "Direction", "Description"],
                        [[name, kind, direction, about] for name, kind, direction, about in cace.PINS])
    lines += ["", "Conditions", "----------", "",
              "CACE runs each corner of the lock as one set of conditions.", ""]
    lines += list_table(["Corner", "MOS", "rppd", "cap_cmim", "Supply (V)", "Temperature (C)"],
                        [[name, c["process"], c["res"], c["cap"], f"{c['vdd']:g}", f"{c['temp']:g}"]
                         for name, c in named.items()])
    lines += ["", "Rows", "----", "",
              "Least, typical (tt) and greatest over the row's corners, from CACE on the schematic and",
              "on the extracted netlist, and signoff's figure for the row after extraction. The offset",
              "and PSRR rows are judged over 40 mismatch samples, which CACE does not run, so CACE's",
              "columns hold the figure without mismatch and the row's figure is signoff's. The area",
              "is measured on the layout alone; CACE takes Magic's bounding box, signoff the cell's.", ""]
    rows = []
    for row in lock["spec"]:
        name = row["name"]
        row_corners = row.get("corners", list(named))
        cells = [name + (" (stretch)" if row.get("stretch") else ""), limit_text(row), row.get("unit", "")]
        for source in cace.SOURCES:
            by_corner = {corner: values[source][corner][name][0] for corner in named}
            cells += list(spread(by_corner, row_corners))
        if name not in signed:
            raise DatasheetError(f"the report has no row {name}")
        value, where, status = signed[name]
        cells += [f"{figure(value)} ({where})", status]
        rows.append(cells)
    lines += list_table(["Row", "Limit", "Unit", "Schematic least", "Schematic tt", "Schematic greatest",
                         "Extracted least", "Extracted tt", "Extracted greatest", "Signoff", "Status"], rows)

    lines += ["", "Extracted netlist at each corner", "--------------------------------", ""]
    rows = []
    for row in lock["spec"]:
        name = row["name"]
        rows.append([name] + [figure(values["rcx"][corner][name][0]) for corner in named])
    lines += list_table(["Row"] + list(named), rows)

    failed = failures(values)
    lines += ["", "CACE's own verdict: " + ("every row passes at every corner." if not failed
                                            else "failed " + "; ".join(failed) + "."), ""]
    if plot_folder is not None:
        plots(runs, plot_folder)
        lines += ["Plots at tt", "-----------", "",
                  "The schematic dashed and the extracted netlist solid, from the same CACE runs.", ""]
        for file, parameter, *_ in PLOTS:
            lines += [f".. image:: {image_prefix}/{file}", f"   :alt: {parameter} at tt", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="The TIA's datasheet from CACE and signoff.")
    parser.add_argument("--run", help="the run that the datasheet names")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--plots", type=Path)
    parser.add_argument("--verdict", metavar="CORNER",
                        help="print CACE's own verdict at one corner on both netlists, and write nothing")
    arguments = parser.parse_args(argv)
    if arguments.verdict:
        try:
            print(verdict(arguments.verdict, arguments.runs))
        except (DatasheetError, cace.CaceError) as error:
            print(f"tia.datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.run:
        parser.error("--run is needed to write the datasheet")
    try:
        prefix = arguments.plots.relative_to(arguments.out.parent).as_posix() if arguments.plots else "datasheet"
        text = write(arguments.run, arguments.report, arguments.runs, plot_folder=arguments.plots,
                     image_prefix=prefix)
    except (DatasheetError, cace.CaceError) as error:
        print(f"tia.datasheet: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text, encoding="utf-8")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
