import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


def signoff_extract(cell, folder, *options):
    """The netlist that `signoff extract` writes for cell into folder, its logs beside it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; no extracted netlist can be made")
    env = dict(os.environ, PDK="ihp-sg13g2")
    command = ["signoff", "extract", *options, "signoff/tia.toml", cell,
               "--to", str(folder), "--out", str(folder / "logs")]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    path = folder / f"{cell}.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def load_script(name):
    """A script of scripts/ as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
