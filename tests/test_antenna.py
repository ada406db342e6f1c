"""The kit's antenna rules on every layout that a sign-off configuration lists, and on a planted gate."""

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from rhomatch.kit import rule

from conftest import load_script
from kit_decks import DeckError, antenna, antenna_report, violations
from test_mos import run_case

ROOT = Path(__file__).resolve().parent.parent
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# the configuration reader of the extraction report, which follows include the same way
REPORT = load_script("extraction_report")


class ConfigError(RuntimeError):
    pass


# the layouts that sign-off names

def configurations(root=ROOT):
    """Every sign-off configuration; a *.limits.toml is only ever included by one."""
    return sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def _tables(config, root):
    try:
        return REPORT.configuration_tables(config, root)
    except REPORT.ReportError as error:
        raise ConfigError(str(error)) from None


def _expand(text, variables):
    def replace(match):
        name = match[1] or match[2]
        return _expand(str(variables[name]), variables) if name in variables else match[0]

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def layouts(config, root=ROOT):
    """(cell, layout) of every cell that config lists, in its order, with the layout relative to root;
    the layout is None for a cell that the configuration gives none yet (layout = "")."""
    library, entries, variables = {}, {}, {}
    for table in _tables(config, root):
        library = table.get("library", {}) | library
        variables = table.get("vars", {}) | variables
        for name in table.get("library", {}).get("cells", []):
            entries.setdefault(name, {})
        for entry in table.get("cell", []):
            if not entry.get("name"):
                raise ConfigError(f"{config}: a [[cell]] has no name")
            entries.setdefault(entry["name"], {}).update(entry)
    if not entries:
        raise ConfigError(f"{config} lists no cell")

    found = []
    for name, entry in entries.items():
        pattern = (library | entry).get("layout")
        if pattern is None:
            raise ConfigError(f"{config} names no layout for {name}; a cell not drawn yet has layout = \"\"")
        if not isinstance(pattern, str):
            raise ConfigError(f"{config}: the layout of {name} is not a file name: {pattern!r}")
        found.append((name, _expand(pattern, variables).replace("{cell}", name) or None))
    return found


@dataclass
class Case:
    config: str
    cell: str
    layout: str = None
    problem: str = None


def cases():
    try:
        found = [Case(f"signoff/{config.name}", cell, layout)
                 for config in configurations() for cell, layout in layouts(config)]
    except ConfigError as error:
        found = [Case("signoff", "configurations", problem=str(error))]
    if not found:
        found = [Case("signoff", "configurations", problem="no sign-off configuration lists a cell")]

    def marks(case):
        if case.layout or case.problem:
            return []
        return [pytest.mark.xfail(run=False, reason=f"{case.config} gives {case.cell} no layout yet")]

    return [pytest.param(case, id=f"{Path(case.config).stem}-{case.cell}", marks=marks(case)) for case in found]


CASES = cases()


@pytest.mark.parametrize("case", CASES)
def test_a_listed_layout_breaks_no_antenna_rule(case, tmp_path):
    if case.problem:
        pytest.fail(case.problem)
    counts = antenna(ROOT / case.layout, tmp_path, case.cell)
    print(f"{case.config} {case.cell} ({case.layout}), {len(counts)} rules:")
    for name, count in counts.items():
        print(f"  {name} {count}")
    assert violations(counts) == {}


def test_every_built_layout_is_among_the_cases():
    makefile = (ROOT / "Makefile").read_text()
    cells = re.search(r"^CELLS := (.*)$", makefile, re.M).group(1).split()
    built = {f"build/gds/{cell}.gds" for cell in cells} | {"build/example/matched_block.gds"}
    assert len(cells) == 5
    assert built <= {param.values[0].layout for param in CASES}


# the list's reader

def write(root, name, text):
    path = root / "signoff" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return Path("signoff") / name


def test_cells_of_an_included_file_and_of_library_cells_are_read(tmp_path):
    write(tmp_path, "block.limits.toml", '[[cell]]\nname = "b"\n')
    config = write(tmp_path, "block.toml", 'include = "signoff/block.limits.toml"\n[vars]\ngds = "build/gds"\n'
                                           '[library]\ncells = ["a"]\nlayout = "$gds/{cell}.gds"\n'
                                           '[[cell]]\nname = "c"\nlayout = "cells/c.gds"\n')
    assert layouts(config, tmp_path) == [("a", "build/gds/a.gds"), ("c", "cells/c.gds"), ("b", "build/gds/b.gds")]
    assert configurations(tmp_path) == [tmp_path / config]


def test_a_cell_given_no_layout_is_listed_without_one(tmp_path):
    config = write(tmp_path, "block.toml",
                   '[library]\nlayout = "build/{cell}.gds"\n[[cell]]\nname = "a"\nlayout = ""\n')
    assert layouts(config, tmp_path) == [("a", None)]


@pytest.mark.parametrize("text, message", [
    ('[library]\nlayout = "x"\n[[cell]\nname = "a"\n', "can't be read"),
    ('include = "signoff/gone.toml"\n[[cell]]\nname = "a"\n', "signoff/gone.toml is missing"),
    ('[library]\nlayout = "build/{cell}.gds"\n', "lists no cell"),
    ('[[cell]]\nlayout = "build/a.gds"\n', "has no name"),
    ('[[cell]]\nname = "a"\n', "names no layout for a"),
    ('[library]\nlayout = ["a.gds"]\n[[cell]]\nname = "a"\n', "not a file name"),
], ids=["garbled", "include_missing", "no_cell", "cell_unnamed", "no_layout", "layout_list"])
def test_a_configuration_that_can_not_be_read_fails(tmp_path, text, message):
    with pytest.raises(ConfigError, match=message):
        layouts(write(tmp_path, "block.toml", text), tmp_path)


def test_a_listed_layout_that_is_missing_fails(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        antenna(tmp_path / "gone.gds", tmp_path / "antenna", "gone")


# the report's reader

DONE = "26-Dec-2026 13:32:24 | INFO    | Completed running Antenna checks.\n"


def report(categories, items=()):
    listed = "".join(f"<category><name>{name}</name><categories/></category>" for name in categories)
    marked = "".join(f"<item><category>'{name}'</category><cell>top</cell><values/></item>" for name in items)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories>{listed}</categories>'
            f"<cells/><items>{marked}</items></report-database>\n")


def run_folder(tmp_path, log=DONE, reports=()):
    (tmp_path / "antenna.log").write_text(log)
    for index, text in enumerate(reports):
        (tmp_path / f"top{index}_top_antenna.lyrdb").write_text(text)
    return tmp_path


def test_a_report_is_read_rule_by_rule(tmp_path):
    folder = run_folder(tmp_path, reports=[report(["Ant.a", "Ant.b_Metal1"], ["Ant.b_Metal1", "Ant.b_Metal1"])])
    assert antenna_report(folder) == {"Ant.a": 0, "Ant.b_Metal1": 2}


@pytest.mark.parametrize("log, reports, message", [
    (DONE, [], "wrote 0 reports"),
    (DONE, [report(["Ant.a"])] * 2, "wrote 2 reports"),
    (DONE, [report(["M1.a", "M1.b"])], "lists no antenna rule"),
    (DONE, [report(["Ant.a"])[:-40]], "can't be read"),
    (DONE.replace("Completed", "Started"), [report(["Ant.a"])], "did not complete"),
], ids=["no_report", "two_reports", "no_antenna_rule", "garbled", "unfinished"])
def test_a_run_without_one_whole_antenna_report_fails(tmp_path, log, reports, message):
    with pytest.raises(DeckError, match=message):
        antenna_report(run_folder(tmp_path, log, reports))


def test_a_run_without_a_log_fails(tmp_path):
    (tmp_path / "top_top_antenna.lyrdb").write_text(report(["Ant.a"]))
    with pytest.raises(DeckError, match="did not complete"):
        antenna_report(tmp_path)


# a planted gate

def gate(tmp_path, share):
    """The antenna markers of a lone nmos gate whose Metal1 is share times the kit's Ant.b ratio."""
    gds = tmp_path / "antenna_gate.gds"
    result = run_case("antenna_gate.py", gds, ratio=share * rule("Ant_b"))
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    areas = re.search(r"^gate ([0-9.]+) metal1 ([0-9.]+) line ([0-9.]+)$", result.stdout, re.M)
    assert areas, result.stdout
    assert float(areas[2]) / float(areas[1]) == pytest.approx(share * rule("Ant_b"), rel=0.005)
    return antenna(gds, tmp_path / "antenna", "antenna_gate")


# Ant.b sums the metal on a gate from Metal1 up, so Metal1 past the ratio breaks it at every
# level. The two lines are 5 % past and short of the kit's 200 on a 0.15 um by 0.13 um gate,
# about 25.1 um and 22.6 um of 0.16 um Metal1.

def test_metal1_just_past_the_ratio_on_a_gate_without_a_diode_breaks_ant_b(tmp_path):
    assert violations(gate(tmp_path, 1.05)) == {f"Ant.b_{metal}": 1 for metal in METALS}


def test_metal1_just_short_of_the_ratio_on_the_same_gate_is_clean(tmp_path):
    assert violations(gate(tmp_path, 0.95)) == {}
