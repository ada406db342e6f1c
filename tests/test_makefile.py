"""What make remakes when a file of the library or of the design code changes."""

import importlib.util
import os
import re
import subprocess

from conftest import ROOT

CELLS = ["tia_feedback", "tia_input_pair", "tia_load_mirror", "tia_bias", "tia"]
GENERATORS = ["tia_feedback_sch.py", "tia_sch.py"]


def dry_run(*arguments):
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["make", "-n", *arguments], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def cells_made(output):
    return set(re.findall(r"klayout -zz -r cells/(\w+)\.py", output))


def test_parameter_reader_remakes_every_gds_and_schematic():
    output = dry_run("-W", "tia/params.py", "gds", "netlist")
    assert cells_made(output) == set(CELLS)
    assert set(re.findall(r"python3 xschem/(\w+\.py)", output)) == set(GENERATORS)


def test_every_module_of_either_package_remakes_every_gds():
    for module in ["tia/bench.py", "tia/sizing.py", "rhomatch/spice.py", "rhomatch/kit.py"]:
        assert cells_made(dry_run("-W", module, "gds")) == set(CELLS), module


def test_a_file_outside_the_rules_remakes_nothing_more():
    assert cells_made(dry_run("-W", "README.md", "gds")) == cells_made(dry_run("gds"))


def test_sizing_runs_a_module_that_exists():
    modules = re.findall(r"-m ([\w.]+) params/tia.toml", dry_run("-W", "build/venv/.done", "sizing"))
    assert modules == ["tia.sizing"]
    assert importlib.util.find_spec(modules[0]) is not None


def cells_extracted(output):
    return set(re.findall(r"kpex extract .*--cell (\w+)", output))


def test_reconciler_change_extracts_every_cell_again():
    assert cells_extracted(dry_run("-W", "rhomatch/kpex.py", "pex")) == set(CELLS)


def test_new_schematic_netlist_extracts_its_cell_alone():
    assert cells_extracted(dry_run("-W", "build/netlist/tia_bias.spice", "pex")) == {"tia_bias"}


def test_every_fault_that_changes_the_design_extracts_the_top_again():
    config = (ROOT / "signoff" / "tia.toml").read_text()
    builds = re.findall(r'name = "(\w+)"\npatch = "[^"]+"\nbuild = "([^"]+)"', config)
    assert len(builds) == 7
    for name, build in builds:
        if "netlist" in build or name == "ground_strap":
            assert "build/pex/tia.spice" in build.split(), name
