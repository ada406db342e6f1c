"""The library stands without the TIA: no module of rhomatch imports the tia package."""

import ast
import shutil
import subprocess

import pytest

from conftest import ROOT

DESIGN = "tia"


class LayeringError(RuntimeError):
    pass


def _names(node):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if isinstance(node, ast.ImportFrom):
        # a relative import of two or more levels leaves the package
        if node.level >= 2:
            return [f"{'.' * node.level}{node.module or ''}"]
        return [] if node.level else [node.module]
    if isinstance(node, ast.Call):
        function = node.func
        name = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", "")
        if name in ("import_module", "__import__") and node.args and isinstance(node.args[0], ast.Constant):
            return [str(node.args[0].value)]
    return []


def imports(package):
    """(file, line, module) of every import in package; a package with nothing to read fails."""
    files = sorted(package.rglob("*.py"))
    if not files:
        raise LayeringError(f"{package} holds no Python file")
    found = []
    for file in files:
        try:
            tree = ast.parse(file.read_text(), filename=str(file))
        except SyntaxError as error:
            raise LayeringError(f"{file} can't be parsed: {error}") from None
        for node in ast.walk(tree):
            found += [(file.relative_to(package.parent).as_posix(), node.lineno, name) for name in _names(node)]
    return found


def design_imports(package):
    """The imports in package that reach the design code, or leave the package upwards."""
    return [(file, line, name) for file, line, name in imports(package)
            if name.startswith(".") or name == DESIGN or name.startswith(DESIGN + ".")]


def test_library_does_not_import_the_design():
    assert design_imports(ROOT / "rhomatch") == []


def test_library_imports_are_read():
    # an empty result above means something only if the reader sees the library's own imports
    names = {name for _, _, name in imports(ROOT / "rhomatch")}
    assert {"klayout.db", "tomllib"} <= names


@pytest.mark.parametrize("line", [
    "import tia",
    "import tia.bench as bench",
    "from tia import params",
    "from tia.sizing import size",
    "from .. import tia",
    "importlib.import_module('tia.bench')",
    "def later():\n    from tia import bench\n",
])
def test_each_form_of_import_is_found(tmp_path, line):
    package = tmp_path / "rhomatch"
    package.mkdir()
    (package / "kit.py").write_text("import os\n")
    (package / "spice.py").write_text(f"import re\n{line}\n")
    assert [file for file, _, _ in design_imports(package)] == ["rhomatch/spice.py"]


@pytest.mark.parametrize("line", ["import tiara", "from tia_models import x", "from . import spice",
                                  "from .kit import snap", "text = 'import tia'"])
def test_near_names_are_not_found(tmp_path, line):
    package = tmp_path / "rhomatch"
    package.mkdir()
    (package / "gmid.py").write_text(f"{line}\n")
    assert design_imports(package) == []


def test_garbled_or_empty_library_fails(tmp_path):
    package = tmp_path / "rhomatch"
    package.mkdir()
    with pytest.raises(LayeringError, match="no Python file"):
        design_imports(package)
    (package / "kit.py").write_text("def broken(:\n")
    with pytest.raises(LayeringError, match="can't be parsed"):
        design_imports(package)


def test_planted_import_in_a_copy_is_found(tmp_path):
    patch = ROOT / "tests" / "cases" / "library_imports_tia.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rhomatch", tmp_path / "rhomatch", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout + result.stderr
    assert [(file, name) for file, _, name in design_imports(tmp_path / "rhomatch")] == \
        [("rhomatch/spice.py", "tia.bench")]
