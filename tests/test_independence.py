"""Independence of the checks."""

import ast
from pathlib import Path

import pytest

from iris_pincap import fit, liberty, paths

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "iris_pincap"
# The code the checks judge, which they must not import (review finding R27).
JUDGED = ("iris_pincap.measure", "iris_pincap.fit", "iris_pincap.liberty")


def module_name(path):
    """Name the module of a source file under the package."""
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(source, module, is_package=False):
    """List the absolute names of the modules a source imports, at any depth of its code."""
    names = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            # Resolve a relative import against the module's own package
            if node.level:
                parts = module.split(".")
                base = parts[: len(parts) - node.level + (1 if is_package else 0)]
            else:
                base = []
            stem = ".".join(base + ([node.module] if node.module else []))
            names.append(stem)
            names += [f"{stem}.{alias.name}" for alias in node.names]
    return names


def judged_imports(source, module, is_package=False):
    """List the imports of judged code in a source."""
    return sorted({name for name in imported(source, module, is_package)
                   if any(name == judged or name.startswith(judged + ".") for judged in JUDGED)})


def check_modules():
    """List every source file under checks/."""
    files = sorted((PACKAGE / "checks").rglob("*.py"))
    assert files, f"no module under {PACKAGE / 'checks'}"
    return files


@pytest.mark.parametrize("path", check_modules(), ids=lambda path: path.name)
def test_checks_import_no_judged_code(path, say):
    found = judged_imports(path.read_text(), module_name(path), path.name == "__init__.py")
    say(f"{path.relative_to(ROOT)}: {len(imported(path.read_text(), module_name(path)))} imports, "
        f"{len(found)} of judged code")
    assert not found, f"{path.relative_to(ROOT)} imports {', '.join(found)}, which the checks judge"


@pytest.mark.parametrize("source", [
    "from ..fit import read_model",
    "from .. import fit",
    "from .. import kit, liberty",
    "from ... import measure",
    "import iris_pincap.measure",
    "import iris_pincap.liberty as writer",
    "from iris_pincap import fit",
    "from iris_pincap.measure import measure_cell",
    "def read():\n    from ..liberty import write_cell\n",
])
def test_detector_finds_both_import_forms(source):
    module = "iris_pincap.checks.unseen"
    if source.startswith("from ... "):
        module = "iris_pincap.checks.deep.unseen"
    assert judged_imports(source, module), f"'{source}' was not found"


@pytest.mark.parametrize("source", [
    "from .. import paths",
    "from ..paths import model_path",
    "from . import split",
    "from .common import limits",
    "import iris_pincap.decks",
    "from iris_pincap.fitting import nothing",
])
def test_detector_passes_neutral_imports(source):
    assert judged_imports(source, "iris_pincap.checks.unseen") == []


def test_relative_import_in_package_file():
    assert judged_imports("from .. import fit", "iris_pincap.checks", is_package=True) == ["iris_pincap.fit"]
    assert judged_imports("from . import fit", "iris_pincap.checks", is_package=True) == []


def test_fit_and_liberty_name_the_neutral_paths():
    assert fit.model_path is paths.model_path
    assert not hasattr(liberty, "cell_library_path")
    assert paths.model_path("build", "ss", "mux2i_1") == Path("build/model/ss/mux2i_1.json")
    assert paths.cell_library_path("build", "ff", "fa_1") == Path("build/lib/cells/ff/fa_1.lib")
    assert paths.library_path("build", "tt") == Path("build/lib/tt/iris_pincap__tt.lib")
    assert paths.rows_path("build", "ss", "inv_1") == Path("build/measure/ss/inv_1.csv")
