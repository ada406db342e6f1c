"""The probes' shell scripts take their .spiceinit, one thread a run, from rhomatch.spice."""

import os
import stat
import subprocess

import pytest

from conftest import ROOT


@pytest.fixture
def failing_ngspice(tmp_path):
    """A PATH whose ngspice fails at once, so a script stops after writing its run folder."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'stand-in ngspice of tests/test_probe_runs.py' >&2\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def one_thread(run_dir):
    return "set num_threads=1" in (run_dir / ".spiceinit").read_text().splitlines()


def test_run_sh_writes_one_thread_into_its_run_folder(tmp_path, failing_ngspice):
    run_dir = tmp_path / "runs"
    result = subprocess.run(["bash", str(ROOT / "probes" / "run.sh"), str(run_dir)], env=failing_ngspice,
                            capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    assert one_thread(run_dir)


def test_subcell_dc_sh_writes_one_thread_into_its_run_folder(tmp_path, failing_ngspice):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in ("tia_input_pair", "tia_load_mirror"):
        (extracted / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    run_dir = tmp_path / "runs"
    result = subprocess.run(["bash", str(ROOT / "probes" / "subcell_dc.sh"), str(run_dir), str(extracted)],
                            env=failing_ngspice, capture_output=True, text=True)
    assert result.returncode != 0 and "ngspice failed" in result.stderr, result.stdout + result.stderr
    assert one_thread(run_dir)


def test_a_relative_run_folder_is_made_where_the_script_is_called(tmp_path, failing_ngspice):
    subprocess.run(["bash", str(ROOT / "probes" / "run.sh"), "runs"], env=failing_ngspice, cwd=tmp_path,
                   capture_output=True, text=True)
    assert one_thread(tmp_path / "runs")
    assert not (ROOT / "runs").exists()
