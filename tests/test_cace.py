"""The CACE table of the TIA, its runs, and their agreement with signoff at tt."""

import json
import os
import re
import shutil
import subprocess

import pytest
import yaml

from tia import cace, datasheet

# the rows whose figures both CACE and signoff print at tt, by bench
SHARED = {"ac": ["transimpedance", "bandwidth", "peaking", "supply_current"], "noise": ["noise"]}


def test_committed_table_is_the_one_written_from_the_lock(root):
    assert (root / "cace" / "tia.yaml").read_text(encoding="utf-8") == cace.HEADER + cace.dump(cace.table())


def test_every_row_has_a_parameter_with_the_lock_limit(root):
    sheet = yaml.safe_load((root / "cace" / "tia.yaml").read_text(encoding="utf-8"))
    lock = cace.limits()
    assert set(sheet["parameters"]) == {row["name"] for row in lock["spec"]}
    for row in lock["spec"]:
        (_, spec), = sheet["parameters"][row["name"]]["spec"].items()
        if "samples" in row:
            assert "minimum" not in spec and "maximum" not in spec, row["name"]
            continue
        for key, entry in (("min", "minimum"), ("max", "maximum")):
            assert (spec[entry]["value"] if entry in spec else None) == row.get(key), row["name"]
            if entry in spec:
                assert spec[entry]["fail"] is not row.get("stretch", False), row["name"]


def test_conditions_of_a_corner_are_the_lock_corner():
    for name, corner in cace.corners(cace.limits()).items():
        conditions = cace.table(corner=name)["default_conditions"]
        assert [conditions[key]["typical"] for key in ("vdd", "temperature", "corner", "res_corner", "cap_corner")] \
            == [corner["vdd"], corner["temp"], corner["process"], corner["res"], corner["cap"]]


def test_template_variables_are_read_in_the_file_order():
    assert cace.template_variables("ac") == ["zt", "f3db", "peaking", "idd"]


def test_a_template_without_a_line_for_cace_is_refused(tmp_path):
    (tmp_path / "tb_ac.sch").write_text("v {}\nC {x.sym} 0 0 0 0 {name=control}\n")
    with pytest.raises(cace.CaceError, match="writes no line of values"):
        cace.template_variables("ac", tmp_path)


def test_a_missing_template_is_refused(tmp_path):
    with pytest.raises(cace.CaceError, match="is missing"):
        cace.template_variables("ac", tmp_path)


def test_a_figure_that_no_cace_result_gives_is_refused():
    row = {"name": "gain", "figure": "ac.gain_db", "min": 50, "unit": "dB", "about": "gain"}
    with pytest.raises(cace.CaceError, match="no CACE result"):
        cace.parameter(row)


def test_a_row_without_a_limit_is_refused():
    row = {"name": "transimpedance", "figure": "ac.zt_ohm", "unit": "ohm", "about": "Zt"}
    with pytest.raises(cace.CaceError, match="has no limit"):
        cace.parameter(row)


def test_a_corner_that_the_lock_does_not_name_is_refused():
    with pytest.raises(cace.CaceError, match="no corner nokit_corner"):
        cace.table(corner="nokit_corner")


def test_a_placeholder_without_a_value_is_refused():
    with pytest.raises(cace.CaceError, match="no value for"):
        cace.fill(r"Vdd vdd 0 CACE\{vdd\}", {"temperature": 27})
    assert cace.fill(r"Vdd vdd 0 CACE\{vdd\}", {"vdd": 1.2}) == "Vdd vdd 0 1.2"


def small_sheet(limit, fail=True, key="maximum"):
    return {"parameters": {"noise": {"tool": {"ngspice": {}}, "spec": {
        "in_rms": {"unit": "nA", key: {"value": limit, "fail": fail}, "typical": {"value": "any"}}}}}}


@pytest.mark.parametrize("value, status", [(300.001e-9, "Fail"), (299.999e-9, "Pass")])
def test_plain_summary_judges_a_value_just_past_the_limit(value, status):
    text = cace.plain_summary(small_sheet(300), {"noise": value}, "rcx")
    assert f"| {status} |" in text
    found = datasheet.read_summary_text(text, {"noise": ("in_rms", "nA")})
    assert found["noise"] == (pytest.approx(value * 1e9, abs=1e-3), status.lower())


@pytest.mark.parametrize("value, status", [(2999.9, "Fail"), (3000.1, "Pass")])
def test_plain_summary_judges_a_least_value_both_sides(value, status):
    sheet = {"parameters": {"transimpedance": {"tool": {"ngspice": {}}, "spec": {
        "zt": {"unit": "Ω", "minimum": {"value": 3000, "fail": True}, "typical": {"value": "any"}}}}}}
    assert f"| {status} |" in cace.plain_summary(sheet, {"transimpedance": value}, "rcx")


def test_plain_summary_does_not_fail_a_stretch_row():
    assert "| Pass |" in cace.plain_summary(small_sheet(300, fail=False), {"noise": 400e-9}, "rcx")


def test_plain_summary_refuses_a_unit_it_has_no_scale_for():
    sheet = small_sheet(300)
    sheet["parameters"]["noise"]["spec"]["in_rms"]["unit"] = "furlong"
    with pytest.raises(cace.CaceError, match="no scale"):
        cace.plain_summary(sheet, {"noise": 1e-7}, "rcx")


def test_plain_runner_scales_agree_with_cace():
    units = pytest.importorskip("cace.common.spiceunits", reason="CACE is not installed; run make setup")
    for unit, scale in cace.SI.items():
        if unit:
            assert float(units.spice_unit_convert((unit, "1"))) == pytest.approx(scale), unit


def test_run_refuses_an_unknown_source_and_parameter(tmp_path):
    with pytest.raises(cace.CaceError, match="no netlist source"):
        cace.run("layout", "tt", work=tmp_path, runner="plain")
    with pytest.raises(cace.CaceError, match="no parameter gain"):
        cace.run("rcx", "tt", work=tmp_path, runner="plain", parameters=["gain"])


def signoff_figures(root, bench, *options):
    """The rows that `signoff sim` prints for a bench at tt, on the extracted netlist by default."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["signoff", "sim", "signoff/tia.toml", bench, "--corner", "tt", *options], cwd=root,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = dict((name, float(value)) for name, value in
                re.findall(r"^row (\w+), [^:]+: (\S+) ", result.stdout, re.M))
    missing = [name for name in SHARED[bench] if name not in rows]
    assert not missing, result.stdout
    return rows


@pytest.fixture(scope="module")
def tt_work(tmp_path_factory):
    """The work folders of CACE and of the plain runner on the extracted netlist at tt, on the
    shared rows, with the summary of each run."""
    names = [name for rows in SHARED.values() for name in rows]
    done = {}
    for runner in ("cace", "plain"):
        work = tmp_path_factory.mktemp(runner)
        code, path = cace.run("rcx", "tt", work=work, runner=runner, parameters=names)
        assert code == 0, path
        done[runner] = (work, path)
    return done


@pytest.fixture(scope="module")
def tt_runs(tt_work):
    """CACE's and the plain runner's figures at tt, on the shared rows."""
    names = [name for rows in SHARED.values() for name in rows]
    parameters = datasheet.table_parameters(cace.TABLE, cace.limits())
    found = {}
    for runner, (_, path) in tt_work.items():
        summary = datasheet.read_summary(path, {name: parameters[name] for name in names}, partial=True)
        found[runner] = {name: summary[name][0] for name in names}
    return found


def test_the_spiceinit_that_the_table_names_runs_one_thread(tmp_path):
    path = cace.spiceinit(tmp_path)
    assert path == tmp_path / "spiceinit"
    assert "set num_threads=1" in path.read_text().splitlines()


def test_every_run_folder_of_both_runners_has_one_thread(tt_work):
    cace_work, _ = tt_work["cace"]
    assert "set num_threads=1" in (cace_work / "spiceinit").read_text().splitlines()
    plain_work, _ = tt_work["plain"]
    folders = sorted((plain_work / "runs").glob("rcx/tt/parameters/*/run_0"))
    assert len(folders) == len(SHARED["ac"]) + len(SHARED["noise"]), folders
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines(), folder


def stand_in_cace(folder):
    """An executable that answers --version as the pinned CACE, and otherwise writes its
    arguments and an empty summary where CACE would."""
    path = folder / "cace"
    path.write_text("#!/bin/sh\n"
                    f'if [ "$1" = --version ]; then echo {cace.CACE_VERSION}; exit 0; fi\n'
                    f'echo "$@" > {folder}/arguments\n'
                    'while [ $# -gt 0 ]; do\n'
                    '  if [ "$1" = --run-path ]; then mkdir -p "$2/RUN_0"; : > "$2/RUN_0/summary.md"; fi\n'
                    '  shift\n'
                    'done\n')
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("affinity, parameters, jobs", [
    (2, None, 2),         # two cores, every row of the table
    (8, None, 8),         # eight cores, more rows than cores
    (8, ["noise"], 1),    # fewer rows than cores
    (2, ["noise", "supply_current", "bandwidth"], 2),
])
def test_cace_runs_as_many_at_once_as_the_process_has_cores(tmp_path, monkeypatch, affinity, parameters, jobs):
    monkeypatch.setattr(cace.spice.os, "sched_getaffinity", lambda pid: set(range(affinity)))
    executable = stand_in_cace(tmp_path)
    cace.run("rcx", "tt", work=tmp_path / "work", executable=str(executable), parameters=parameters)
    words = (tmp_path / "arguments").read_text().split()
    assert words[words.index("-j") + 1] == str(jobs)


def close(a, b, resolution=0.0005):
    """Within 2 %, or within the half digit of CACE's three decimals."""
    return abs(a - b) <= max(0.02 * abs(b), resolution)


def test_cace_agrees_with_signoff_at_tt(root, tt_runs):
    signed = {**signoff_figures(root, "ac"), **signoff_figures(root, "noise")}
    for name, value in tt_runs["cace"].items():
        assert close(value, signed[name]), (name, value, signed[name])


def test_plain_runner_agrees_with_cace_at_tt(tt_runs):
    for name, value in tt_runs["plain"].items():
        assert close(value, tt_runs["cace"][name], 0.0011), (name, value, tt_runs["cace"][name])


@pytest.mark.parametrize("name, factor", [("transimpedance", 2.0), ("bandwidth", 0.5), ("noise", 2.0)])
def test_the_agreement_test_catches_a_factor_of_two(tt_runs, name, factor):
    assert not close(tt_runs["cace"][name] * factor, tt_runs["cace"][name])


def test_cace_on_the_schematic_reads_signoff_s_netlist_and_agrees_at_tt(root, tmp_path):
    # the run fails unless the netlist that CACE writes from xschem/tia.sch is build/netlist/tia.spice
    names = SHARED["ac"]
    code, path = cace.run("schematic", "tt", work=tmp_path, parameters=names)
    assert code == 0, path
    parameters = datasheet.table_parameters(cace.TABLE, cace.limits())
    summary = datasheet.read_summary(path, {name: parameters[name] for name in names}, partial=True)
    signed = signoff_figures(root, "ac", "--schematic")
    for name in names:
        assert close(summary[name][0], signed[name]), (name, summary[name][0], signed[name])


def test_a_missing_extracted_netlist_is_the_project_s_error_and_not_cace_s(tmp_path, monkeypatch):
    monkeypatch.setattr(cace, "EXTRACTED", tmp_path / "none.spice")
    with pytest.raises(cace.CaceError, match="none.spice") as caught:
        cace.run("rcx", "tt", work=tmp_path)
    assert not isinstance(caught.value, cace.RunError)


def fake_run(error):
    def run(source, corner, runner="cace", **_):
        if runner == "cace":
            raise error
        folder = cace.ROOT / "build" / "test_fallback"
        return 0, folder / "summary.md"
    return run


def test_the_plain_runner_stands_in_only_when_cace_itself_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cace, "WORK", tmp_path)
    monkeypatch.setattr(cace, "version", lambda executable=None: cace.CACE_VERSION)
    monkeypatch.setattr(cace, "run", fake_run(cace.RunError("CACE failed (exit 1)")))
    assert cace.main(["tia.cace", "run", "rcx", "tt"]) == 0
    index = json.loads((tmp_path / "runs" / "index.json").read_text())
    assert index["rcx"]["tt"]["runner"] == cace.PLAIN
    assert "CACE failed (exit 1)" in index["rcx"]["tt"]["note"]

    # a netlist that is not signoff's stops the run, whatever the runner
    monkeypatch.setattr(cace, "run", fake_run(cace.CaceError("CACE replaced the extracted netlist")))
    assert cace.main(["tia.cace", "run", "rcx", "ss_hot"]) == 1
    assert "replaced the extracted netlist" in capsys.readouterr().err
