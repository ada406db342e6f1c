import hashlib
import json

import pytest

from conftest import load_script


@pytest.fixture(scope="module")
def report_script():
    return load_script("extraction_report")


def write_run(root, kpex_head="* tia_feedback: klayout-pex 0.11.1, 2.5D engine, RC, reconciled by rhomatch.kpex"):
    """A run in which tia_feedback was signed off on the project's netlist and tia_bias on Magic's."""
    copies = root / "build" / "signoff" / "tia" / "netlists"
    copies.mkdir(parents=True)
    (copies / "tia_feedback.spice").write_text("* tia_feedback, extracted by the project\n* tia_feedback\n")
    (copies / "tia_bias.spice").write_text("* tia_bias, extracted by Magic\n.subckt tia_bias pb vdd vss\n")
    (root / "build" / "pex").mkdir(parents=True)
    own = f"{kpex_head}\n.subckt tia_feedback inp inn outp outn vss\n.ends tia_feedback\n"
    (root / "build" / "pex" / "tia_feedback.spice").write_text(own)
    return {
        "checks": {"pex": {"status": "pass", "items": [
            {"name": "tia_feedback", "status": "pass",
             "text": "37.62 fF and 47 resistors of wiring in build/signoff/tia/netlists/tia_feedback.spice"},
            {"name": "tia_bias", "status": "pass",
             "text": "134.5 fF and 432 resistors of wiring in build/signoff/tia/netlists/tia_bias.spice"}]}},
        "inputs": {"build/netlist/tia_feedback.spice": "0" * 64,
                   "build/pex/tia_feedback.spice": hashlib.sha256(own.encode()).hexdigest()},
    }


def test_each_cell_names_its_own_extraction(report_script, tmp_path):
    found = report_script.rows(write_run(tmp_path), tmp_path)
    assert found == [("tia_feedback", "klayout-pex 0.11.1 (2.5D engine, RC)", "37.62", "47", "pass"),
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
        report_script.rows(report, tmp_path)


def test_own_netlist_without_the_klayout_pex_title_fails(report_script, tmp_path):
    report = write_run(tmp_path, kpex_head="* tia_feedback, typed in")
    with pytest.raises(report_script.ReportError, match="names no klayout-pex run"):
        report_script.rows(report, tmp_path)


def test_own_netlist_missing_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "build" / "pex" / "tia_feedback.spice").unlink()
    with pytest.raises(report_script.ReportError, match="missing"):
        report_script.rows(report, tmp_path)


def test_own_netlist_not_among_the_inputs_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    del report["inputs"]["build/pex/tia_feedback.spice"]
    with pytest.raises(report_script.ReportError, match="names 0 extracted netlists"):
        report_script.rows(report, tmp_path)


def test_copy_with_an_unknown_head_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "build" / "signoff" / "tia" / "netlists" / "tia_bias.spice").write_text("* tia_bias\n")
    with pytest.raises(report_script.ReportError, match="names no extraction"):
        report_script.rows(report, tmp_path)


def test_copy_missing_fails(report_script, tmp_path):
    report = write_run(tmp_path)
    (tmp_path / "build" / "signoff" / "tia" / "netlists" / "tia_bias.spice").unlink()
    with pytest.raises(report_script.ReportError, match="missing"):
        report_script.rows(report, tmp_path)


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
        report_script.rows(report, tmp_path)


def test_command_line_fails_on_a_missing_or_garbled_report(report_script, tmp_path):
    assert report_script.main([str(tmp_path / "report.json")]) == 1
    (tmp_path / "report.json").write_text("{ not json")
    assert report_script.main([str(tmp_path / "report.json")]) == 1
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    assert report_script.main([str(tmp_path / "report.json")]) == 1
