import hashlib
import json
from pathlib import Path

import pytest

from conftest import load_script


@pytest.fixture(scope="module")
def report_script():
    return load_script("extraction_report")


CONFIG = Path("signoff") / "tia.toml"


def write_config(root, text=None):
    (root / "signoff").mkdir(exist_ok=True)
    (root / CONFIG).write_text(text if text is not None else "\n".join([
        'include = "signoff/tia.limits.toml"',
        "[library]", 'extracted = "build/pex/{cell}.spice"',
        "[[cell]]", 'name = "tia_feedback"', 'parasitics = "rc"',
        "[[cell]]", 'name = "tia_bias"', 'parasitics = "rc"', ""]))
    (root / "signoff" / "tia.limits.toml").write_text('kind = "analog"\n')


def write_run(root, kpex_head="* tia_feedback: klayout-pex 0.11.1, KPEX/2.5D engine, RC, reconciled by rhomatch.kpex"):
    """A run in which tia_feedback was signed off on the project's netlist and tia_bias on Magic's."""
    write_config(root)
    copies = root / "build" / "signoff" / "tia" / "netlists"
    copies.mkdir(parents=True)
    (copies / "tia_feedback.spice").write_text("* tia_feedback, extracted by the project\n* tia_feedback\n")
    (copies / "tia_bias.spice").write_text("* tia_bias, extracted by Magic\n.subckt tia_bias pb vdd vss\n")
    (root / "build" / "pex").mkdir(parents=True)
    own = f"{kpex_head}\n.subckt tia_feedback inp inn outp outn vss\n.ends tia_feedback\n"
    (root / "build" / "pex" / "tia_feedback.spice").write_text(own)
    return {
        "name": "tia",
        "checks": {"pex": {"status": "pass", "items": [
            {"name": "tia_feedback", "status": "pass",
             "text": "37.62 fF and 47 resistors of wiring in build/signoff/tia/netlists/tia_feedback.spice"},
            {"name": "tia_bias", "status": "pass",
             "text": "134.5 fF and 432 resistors of wiring in build/signoff/tia/netlists/tia_bias.spice"}]}},
        "inputs": {"build/netlist/tia_feedback.spice": "0" * 64,
                   "build/pex/tia_feedback.spice": hashlib.sha256(own.encode()).hexdigest()},
    }


def test_each_cell_names_its_own_extraction(report_script, tmp_path):
    found = report_script.rows(write_run(tmp_path), CONFIG, tmp_path)
    assert found == [("tia_feedback", "klayout-pex 0.11.1 (KPEX/2.5D engine, RC)", "37.62", "47", "pass"),
                     ("tia_bias", "Magic, in signoff (RC)", "134.5", "432", "pass")]
    text = report_script.table(found, "run X")
    assert text.startswith(".. written by scripts/extraction_report.py")
    assert "Extraction signed off per cell, run X." in text
    assert "   * - tia_bias\n     - Magic, in signoff (RC)\n" in text


def test_netlist_changed_after_the_run_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    with open(tmp_path / "build" / "pex" / "tia_feedback.spice", "a") as netlist:
        netlist.write("* edited\n")
    with pytest.raises(report_script.ReportError, match="changed after the run"):
        report_script.rows(report, CONFIG, tmp_path)


def test_own_netlist_without_the_klayout_pex_title_fails(report_script, tmp_path):
    report = write_run(tmp_path, kpex_head="* tia_feedback, typed in")
    with pytest.raises(report_script.ReportError, match="names no klayout-pex run"):
        report_script.rows(report, CONFIG, tmp_path)


def test_own_netlist_missing_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "build" / "pex" / "tia_feedback.spice").unlink()
    with pytest.raises(report_script.ReportError, match="missing"):
        report_script.rows(report, CONFIG, tmp_path)


def test_own_netlist_not_among_the_inputs_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    del report["inputs"]["build/pex/tia_feedback.spice"]
    with pytest.raises(report_script.ReportError, match="names 0 extracted netlists"):
        report_script.rows(report, CONFIG, tmp_path)


def test_copy_with_an_unknown_head_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "build" / "signoff" / "tia" / "netlists" / "tia_bias.spice").write_text("* tia_bias\n")
    with pytest.raises(report_script.ReportError, match="names no extraction"):
        report_script.rows(report, CONFIG, tmp_path)


def test_copy_missing_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "build" / "signoff" / "tia" / "netlists" / "tia_bias.spice").unlink()
    with pytest.raises(report_script.ReportError, match="missing"):
        report_script.rows(report, CONFIG, tmp_path)


@pytest.mark.parametrize("breakage", ["no pex", "no items", "garbled item"])
def test_report_without_a_readable_pex_check_fails(report_script, tmp_path, breakage):
    report = write_run(tmp_path)
    if breakage == "no pex":
        del report["checks"]["pex"]
    elif breakage == "no items":
        report["checks"]["pex"]["items"] = []
    else:
        report["checks"]["pex"]["items"][1]["text"] = "134.5 fF of wiring"
    with pytest.raises(report_script.ReportError):
        report_script.rows(report, CONFIG, tmp_path)


def test_command_line_fails_on_a_missing_or_garbled_report(report_script, tmp_path):
    assert report_script.main([str(tmp_path / "report.json")]) == 1
    (tmp_path / "report.json").write_text("{ not json")
    assert report_script.main([str(tmp_path / "report.json")]) == 1
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    assert report_script.main([str(tmp_path / "report.json")]) == 1


@pytest.mark.parametrize("status, message", [(None, "no status"), ("error", "status 'error'"),
                                             ("fail", "status 'fail'"), ("", "status ''"),
                                             ("PASS", "status 'PASS'")])
def test_cell_whose_pex_item_did_not_pass_fails(report_script, tmp_path, status, message):
    report = write_run(tmp_path)
    item = report["checks"]["pex"]["items"][1]
    if status is None:
        del item["status"]
    else:
        item["status"] = status
    with pytest.raises(report_script.ReportError, match=f"tia_bias: pex item has {message}"):
        report_script.rows(report, CONFIG, tmp_path)


@pytest.mark.parametrize("index", [0, 1])
def test_cell_missing_from_the_report_fails(report_script, tmp_path, index):
    report = write_run(tmp_path)
    del report["checks"]["pex"]["items"][index]
    with pytest.raises(report_script.ReportError, match="extracts tia_feedback, tia_bias"):
        report_script.rows(report, CONFIG, tmp_path)


def test_cell_that_the_configuration_does_not_extract_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    write_config(tmp_path, "[[cell]]\nname = \"tia_feedback\"\nparasitics = \"rc\"\n"
                 "[[cell]]\nname = \"tia_bias\"\n")
    with pytest.raises(report_script.ReportError, match="extracts tia_feedback$"):
        report_script.rows(report, CONFIG, tmp_path)


def test_cell_listed_twice_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    items = report["checks"]["pex"]["items"]
    items.append(dict(items[1]))
    with pytest.raises(report_script.ReportError, match="extracts"):
        report_script.rows(report, CONFIG, tmp_path)


def test_cell_without_extraction_is_not_expected(report_script, tmp_path):
    report = write_run(tmp_path)
    write_config(tmp_path, "\n".join(["[[cell]]", 'name = "tia_feedback"', 'parasitics = "rc"',
                                      "[[cell]]", 'name = "tia_drawn_only"',
                                      "[[cell]]", 'name = "tia_bias"', 'extracted = "own.spice"', ""]))
    assert [row[0] for row in report_script.rows(report, CONFIG, tmp_path)] == ["tia_feedback", "tia_bias"]


def test_cells_of_an_included_file_count(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "signoff" / "tia.limits.toml").write_text('kind = "analog"\n[[cell]]\nname = "tia"\n'
                                                         'parasitics = "rc"\n')
    with pytest.raises(report_script.ReportError, match="extracts tia_feedback, tia_bias, tia"):
        report_script.rows(report, CONFIG, tmp_path)


@pytest.mark.parametrize("name", [None, "matched"])
def test_report_of_another_run_fails(report_script, tmp_path, name):
    report = write_run(tmp_path)
    report["name"] = name
    with pytest.raises(report_script.ReportError, match="not of signoff/tia.toml"):
        report_script.rows(report, CONFIG, tmp_path)


@pytest.mark.parametrize("text", [None, "[[cell]\nname = "])
def test_missing_or_garbled_configuration_fails(report_script, tmp_path, text):
    report = write_run(tmp_path)
    if text is None:
        (tmp_path / CONFIG).unlink()
    else:
        (tmp_path / CONFIG).write_text(text)
    with pytest.raises(report_script.ReportError, match="configuration signoff/tia.toml"):
        report_script.rows(report, CONFIG, tmp_path)


def test_configuration_that_includes_itself_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "signoff" / "tia.limits.toml").write_text('include = "signoff/tia.toml"\n')
    with pytest.raises(report_script.ReportError, match="signoff/tia.toml is included twice"):
        report_script.rows(report, CONFIG, tmp_path)
