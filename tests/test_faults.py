"""Every [[fault]] patch is a deliberate test bug that still applies to the sources exactly.

signoff applies the patches with some fuzz, so a patch whose context has drifted could still
land, or land somewhere else; these tests hold each one to the current files.
"""

import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = tomllib.loads((ROOT / "signoff" / "tia.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies_without_fuzz(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch} must say what it is"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout + result.stderr


def test_missing_patch_fails(tmp_path):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(tmp_path / "none.patch")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
