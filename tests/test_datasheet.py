"""The datasheet writer: CACE's summaries and signoff's report read, and refused when wrong."""

import json
import shutil

import pytest
import yaml

from tia import cace, datasheet

FIXTURES = "tests/fixtures"


@pytest.fixture
def parameters():
    return datasheet.table_parameters(cace.TABLE, cace.limits())


def test_cace_summaries_are_read(root, parameters):
    rcx = datasheet.read_summary(root / FIXTURES / "cace_summary_rcx_tt.md", parameters)
    assert rcx["transimpedance"] == (pytest.approx(3871.46), "pass")
    assert rcx["noise"][0] == pytest.approx(103.857)
    assert rcx["area"][0] == pytest.approx(4998.679)
    schematic = datasheet.read_summary(root / FIXTURES / "cace_summary_schematic_tt.md", parameters)
    # CACE measures no area on a schematic
    assert schematic["area"] == (None, "skip")


def summary_text(root):
    return (root / FIXTURES / "cace_summary_rcx_tt.md").read_text(encoding="utf-8")


@pytest.mark.parametrize("old, new, complaint", [
    ("| 3871.460 Ω | ", "", "not 10"),
    ("   any | 3871.460 Ω", "   any | 3871.4x Ω", "can't be read"),
    ("   any | 3871.460 Ω", "   any | 3871.460 ohm", "is not in Ω"),
    ("   any | 103.857 nA", "   any | \u200b", "no typical value"),
    ("| zt  ", "| zz  ", "gives 'zz'"),
    ("| transimpedance ", "| gain ", "no parameter of the table"),
])
def test_a_garbled_row_is_refused(root, parameters, old, new, complaint):
    text = summary_text(root)
    assert old in text
    with pytest.raises(datasheet.DatasheetError, match=complaint):
        datasheet.read_summary_text(text.replace(old, new, 1), parameters)


def test_a_row_of_unknown_status_is_refused(root, parameters):
    lines = summary_text(root).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("| noise "))
    lines[index] = lines[index].replace("Pass", "Maybe")
    with pytest.raises(datasheet.DatasheetError, match="status"):
        datasheet.read_summary_text("\n".join(lines), parameters)


def test_a_summary_without_a_row_or_with_one_twice_is_refused(root, parameters):
    lines = summary_text(root).splitlines()
    noise = next(line for line in lines if line.startswith("| noise "))
    with pytest.raises(datasheet.DatasheetError, match="no row for noise"):
        datasheet.read_summary_text("\n".join(line for line in lines if line != noise), parameters)
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.read_summary_text("\n".join(lines + [noise]), parameters)


def test_a_missing_or_empty_summary_is_refused(tmp_path, parameters):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.read_summary(tmp_path / "summary.md", parameters)
    (tmp_path / "summary.md").write_text("# CACE Summary for tia\n")
    with pytest.raises(datasheet.DatasheetError, match="no CACE summary table"):
        datasheet.read_summary(tmp_path / "summary.md", parameters)


def test_a_row_of_the_specification_without_a_cace_parameter_is_refused(root, tmp_path):
    sheet = yaml.safe_load((root / "cace" / "tia.yaml").read_text(encoding="utf-8"))
    del sheet["parameters"]["startup"]
    (tmp_path / "tia.yaml").write_text(yaml.safe_dump(sheet, allow_unicode=True), encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match="startup of the specification has no CACE parameter"):
        datasheet.table_parameters(tmp_path / "tia.yaml", cace.limits())


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.table_parameters(tmp_path / "tia.yaml", cace.limits())


REPORT = {
    "verdict": "SIGNOFF OPEN",
    "figures": {"spec.transimpedance": 3379.342, "spec.psrr": 51.22},
    "checks": {"spec": {"items": [
        {"name": "transimpedance", "status": "pass",
         "text": "3379.342 ohm (at least 3000) at ss_lowr_hot; 7 values from 3379.3 to 4206.8"},
        {"name": "corners", "status": "pass", "text": "tt, ss_hot"}],
        "notes": ["stretch row psrr, met: 51.21997 dB (at least 20) at tt sample 10; 40 values from 51.22 to 65.839"]}},
}


def test_signoff_rows_are_read():
    rows = datasheet.signoff_rows(REPORT)
    assert rows["transimpedance"] == (3379.342, "ss_lowr_hot", "met")
    assert rows["psrr"] == (51.22, "tt sample 10", "met (stretch)")


def test_a_garbled_signoff_item_or_a_missing_figure_is_refused():
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"][0]["text"] = "about 3 kohm"
    with pytest.raises(datasheet.DatasheetError, match="not read"):
        datasheet.signoff_rows(report)
    report = json.loads(json.dumps(REPORT))
    del report["figures"]["spec.psrr"]
    with pytest.raises(datasheet.DatasheetError, match="no figure spec.psrr"):
        datasheet.signoff_rows(report)
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.signoff_rows({"checks": {}})


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_hot"), ("ff_hot", "ss_hot", "tt")])
def test_spread_takes_least_tt_and_greatest_in_either_order(order):
    values = dict(zip(order, (3.0, 1.0, 2.0)))
    least, typical, greatest = datasheet.spread(values, list(order))
    assert (least, greatest) == ("1", "3")
    assert typical == datasheet.figure(values["tt"])


def test_spread_keeps_to_the_row_corners():
    values = {"tt": 2.0, "ss_hot": 1.0, "ff_hot": 5.0}
    assert datasheet.spread(values, ["tt", "ss_hot"]) == ("1", "2", "2")


def test_writer_needs_every_corner_of_both_netlists(root, tmp_path):
    corner = next(iter(cace.corners(cace.limits())))
    index = {"rcx": {corner: {"runner": "CACE 2.13.0", "exit": 0, "summary": f"{FIXTURES}/cace_summary_rcx_tt.md"}}}
    (tmp_path / "index.json").write_text(json.dumps(index))
    with pytest.raises(datasheet.DatasheetError, match="no CACE run on schematic"):
        datasheet.write("a test", runs=tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="index.json is missing"):
        datasheet.write("a test", runs=tmp_path / "none")


def test_writer_makes_the_tables_from_summaries_and_report(root, tmp_path, monkeypatch):
    index = {source: {corner: {"runner": "CACE 2.13.0", "exit": 0,
                               "summary": f"{FIXTURES}/cace_summary_{source}_tt.md"}
                      for corner in cace.corners(cace.limits())} for source in cace.SOURCES}
    (tmp_path / "index.json").write_text(json.dumps(index))
    report = json.loads(json.dumps(REPORT))
    for row in cace.limits()["spec"]:
        if row["name"] not in ("transimpedance", "psrr"):
            report["figures"][f"spec.{row['name']}"] = 1.0
            report["checks"]["spec"]["items"].append(
                {"name": row["name"], "status": "pass", "text": "1 x (at most 2) at tt"})
    (tmp_path / "report.json").write_text(json.dumps(report))
    monkeypatch.setattr(datasheet, "extraction", lambda report: "klayout-pex 0.11.1 (a test)")
    text = datasheet.write("a test run", report_path=tmp_path / "report.json", runs=tmp_path)
    assert "Built from a test run. The characterisation ran with CACE 2.13.0" in text
    assert "   * - transimpedance\n     - at least 3000\n     - ohm\n     - 3855\n     - 3855\n     - 3855\n" \
           "     - 3871\n     - 3871\n     - 3871\n     - 3379 (ss_lowr_hot)\n     - met" in text
    assert "every row passes at every corner" in text


def curve_file(folder, lines):
    path = folder / "RUN_x" / "parameters" / "transimpedance" / "run_0" / "zt_curve.txt"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return folder


def test_a_curve_is_read(tmp_path):
    folder = curve_file(tmp_path, [" 1.0e+06  3.87e+03 ", " 2.0e+06  3.86e+03 "])
    assert datasheet.curves(folder, "transimpedance", "zt_curve.txt") == ([1e6, 2e6], [3870.0, 3860.0])


@pytest.mark.parametrize("line", [" 2.0e+06 ", " 2.0e+06  nan3 ", " 2.0e+06  3.8e+03  0.0 "])
def test_a_garbled_curve_line_is_refused(tmp_path, line):
    folder = curve_file(tmp_path, [" 1.0e+06  3.87e+03 ", line])
    with pytest.raises(datasheet.DatasheetError, match="not read"):
        datasheet.curves(folder, "transimpedance", "zt_curve.txt")


def test_a_garbled_or_missing_curve_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not one"):
        datasheet.curves(tmp_path, "transimpedance", "zt_curve.txt")
    folder = curve_file(tmp_path, [" 1.0e+06  3.87e+03 ", " 2.0e+06 "])
    with pytest.raises(datasheet.DatasheetError, match="not read"):
        datasheet.curves(folder, "transimpedance", "zt_curve.txt")


# CACE's verdict at one corner, as CI prints it

def tt_index(folder, summaries):
    index = {source: {"tt": {"runner": "CACE 2.13.0", "exit": 0, "summary": str(path)}}
             for source, path in summaries.items()}
    (folder / "index.json").write_text(json.dumps(index))
    return folder


def fixture_summaries(root):
    return {source: root / FIXTURES / f"cace_summary_{source}_tt.md" for source in cace.SOURCES}


def test_verdict_at_tt_reads_both_netlists(root, tmp_path):
    runs = tt_index(tmp_path, fixture_summaries(root))
    assert datasheet.verdict("tt", runs) == "CACE's own verdict at tt: no row fails on either netlist."


@pytest.mark.parametrize("failing", cace.SOURCES)
def test_verdict_names_a_failing_row_on_either_netlist(root, tmp_path, failing):
    summaries = fixture_summaries(root)
    lines = summaries[failing].read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("| noise "))
    lines[index] = lines[index].replace("Pass", "Fail")
    summaries[failing] = tmp_path / "failed.md"
    summaries[failing].write_text("\n".join(lines) + "\n")
    assert datasheet.verdict("tt", tt_index(tmp_path, summaries)) == \
        f"CACE's own verdict at tt: failed noise at tt on {failing}."


def test_verdict_refuses_a_garbled_summary_a_missing_run_and_an_unknown_corner(root, tmp_path):
    summaries = fixture_summaries(root)
    lines = summaries["rcx"].read_text().splitlines()
    summaries["rcx"] = tmp_path / "short.md"
    summaries["rcx"].write_text("\n".join(line for line in lines if not line.startswith("| area ")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no row for area"):
        datasheet.verdict("tt", tt_index(tmp_path, summaries))
    with pytest.raises(datasheet.DatasheetError, match="no CACE run on rcx at tt"):
        datasheet.verdict("tt", tt_index(tmp_path, {"schematic": fixture_summaries(root)["schematic"]}))
    with pytest.raises(datasheet.DatasheetError, match="no corner nokit_corner"):
        datasheet.verdict("nokit_corner", tmp_path)


def test_verdict_command_exits_1_on_a_run_it_cannot_read(tmp_path):
    assert datasheet.main(["--verdict", "tt", "--runs", str(tmp_path)]) == 1
