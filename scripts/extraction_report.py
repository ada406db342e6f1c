#!/usr/bin/env python3
"""Which extraction each cell was signed off on, from a signoff run's report.

    scripts/extraction_report.py REPORT [--config FILE] [--run TEXT]

Prints an reStructuredText table. Exits 1 when the report can't be read, or when a
cell that the configuration extracts did not pass its pex item. The configuration
defaults to signoff/NAME.toml, with NAME the run's name.
"""

import argparse
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ReportError(RuntimeError):
    pass


def tool(cell, copy, inputs, root=ROOT):
    """The extraction named by the head of signoff's copy of the cell's netlist."""
    try:
        head = (root / copy).read_text().splitlines()[0]
    except (FileNotFoundError, IndexError):
        raise ReportError(f"{cell}: netlist {copy} is missing or empty") from None
    if head == f"* {cell}, extracted by Magic":
        return "Magic, in signoff (RC)"
    if head != f"* {cell}, extracted by the project":
        raise ReportError(f"{cell}: {copy} names no extraction: {head!r}")

    # the project's netlist is the run's one input of this name besides the schematic
    given = [path for path in inputs if Path(path).name == f"{cell}.spice" and not path.startswith("build/netlist/")]
    if len(given) != 1:
        raise ReportError(f"{cell}: the run names {len(given)} extracted netlists of its own")
    path = root / given[0]
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{cell}: {given[0]} is missing") from None
    if hashlib.sha256(text.encode()).hexdigest() != inputs[given[0]]:
        raise ReportError(f"{cell}: {given[0]} changed after the run")
    match = re.match(rf"\* {re.escape(cell)}: (klayout-pex \S+), (.*), reconciled by rhomatch\.kpex$",
                     text.splitlines()[0])
    if match is None:
        raise ReportError(f"{cell}: {given[0]} names no klayout-pex run")
    return f"{match.group(1)} ({match.group(2)})"


def configuration_tables(config, root=ROOT):
    """The tables of a sign-off configuration and of the files it includes, in the order read."""
    tables, pending, read = [], [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path in read:
            raise ReportError(f"configuration {path} is included twice")
        read.add(path)
        try:
            table = tomllib.loads((root / path).read_text())
        except FileNotFoundError:
            raise ReportError(f"configuration {path} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"configuration {path} can't be read: {error}") from None
        included = table.get("include", [])
        pending += [Path(item) for item in ([included] if isinstance(included, str) else included)]
        tables.append(table)
    return tables


def extracted_cells(config, root=ROOT):
    """Name of the configuration and its cells that are extracted, in their order."""
    name, cells, library = None, [], {}
    for table in configuration_tables(config, root):
        name = name or table.get("name") or Path(config).stem
        library.update(table.get("library", {}))
        cells += table.get("cell", [])

    def extracted(cell):
        return any(key in table for table in (cell, library) for key in ("parasitics", "extracted"))

    return name, [cell.get("name") for cell in cells if extracted(cell)]


def rows(report, config, root=ROOT):
    name, expected = extracted_cells(config, root)
    if report.get("name") != name:
        raise ReportError(f"the report is of the run {report.get('name')!r}, not of {config} ({name})")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("pex"), dict):
        raise ReportError("the report holds no pex check")
    inputs = report.get("inputs") or {}
    found = []
    for item in checks["pex"].get("items", []):
        cell, text = item.get("name"), item.get("text", "")
        if "status" not in item:
            raise ReportError(f"{cell}: pex item has no status")
        if item["status"] != "pass":
            raise ReportError(f"{cell}: pex item has status {item['status']!r}, not 'pass'")
        match = re.fullmatch(r"([0-9.]+) fF and (\d+) resistors of wiring in (\S+)", text)
        if match is None:
            raise ReportError(f"{cell}: pex item not read: {text!r}")
        found.append((cell, tool(cell, match.group(3), inputs, root), match.group(1), match.group(2),
                      item["status"]))
    if not found:
        raise ReportError("the pex check lists no cell")

    listed = [row[0] for row in found]
    missing = [cell for cell in expected if cell not in listed]
    unknown = [cell for cell in listed if cell not in expected]
    if missing or unknown or len(set(listed)) != len(listed):
        raise ReportError(f"the pex check lists {', '.join(listed)}; {config} extracts {', '.join(expected)}")
    return found


def table(found, run):
    lines = [".. written by scripts/extraction_report.py from a signoff run's report.json", "",
             f"Extraction signed off per cell, {run}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Cell", "     - Extraction", "     - Wiring (fF)", "     - Wire resistors", "     - pex"]
    for cell, name, wiring, resistors, status in found:
        lines += [f"   * - {cell}", f"     - {name}", f"     - {wiring}", f"     - {resistors}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Which extraction each cell was signed off on.")
    parser.add_argument("report", type=Path)
    parser.add_argument("--config", type=Path)
    parser.add_argument("--run", default="from the last signoff run")
    arguments = parser.parse_args(argv)
    try:
        try:
            report = json.loads(arguments.report.read_text())
        except FileNotFoundError:
            raise ReportError(f"{arguments.report} is missing; run signoff first") from None
        except json.JSONDecodeError as error:
            raise ReportError(f"{arguments.report} can't be read: {error}") from None
        if not isinstance(report, dict):
            raise ReportError(f"{arguments.report} holds no report")
        config = arguments.config or Path("signoff") / f"{report.get('name')}.toml"
        sys.stdout.write(table(rows(report, config), arguments.run))
    except ReportError as error:
        print(f"extraction_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
