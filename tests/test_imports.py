import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = sorted(path.stem for path in (ROOT / "model").glob("*.py") if path.stem != "__init__")
BENCHES = sorted((ROOT / "benches").glob("*.py"))
LOGIC = sorted((ROOT / "benches" / "logic").glob("*.py"))

# a fresh interpreter in which any module named benches or benches.* refuses to load
FENCED = """
import importlib
import sys


class Fence:
    def find_spec(self, name, path=None, target=None):
        if name == "benches" or name.startswith("benches."):
            raise ImportError(f"{name} is off the path")
        return None


sys.path = [entry for entry in sys.path if entry not in ("", ".")]
sys.path.insert(0, sys.argv[1])
sys.meta_path.insert(0, Fence())
importlib.import_module(sys.argv[2])
"""


def fenced_import(module):
    return subprocess.run([sys.executable, "-c", FENCED, str(ROOT), module], cwd=ROOT / "tests",
                          capture_output=True, text=True, timeout=120)


def imported(text):
    # every module named by an import statement, at any depth of the file
    names = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.append(node.module)
            names += [f"{node.module}.{alias.name}" for alias in node.names]
    return names


def bench_imports(text):
    # benches.logic and what lies in it are allowed, any other module under benches is not
    return sorted({name for name in imported(text) if name.startswith("benches.")
                   and name.split(".")[1] != "logic"})


def test_model_has_modules():
    assert {"blocks", "eye", "measure", "simulation"} <= set(MODEL)


@pytest.mark.parametrize("module", MODEL)
def test_model_imports_without_benches(module):
    result = fenced_import(f"model.{module}")
    assert result.returncode == 0, result.stderr[-2000:]


def test_the_fence_stops_a_bench():
    result = fenced_import("benches.lane")
    assert result.returncode != 0
    assert "off the path" in result.stderr


def test_the_fence_stops_a_model_module_that_imports_a_bench(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "__init__.py").write_text("")
    (tmp_path / "model" / "leaky.py").write_text("from benches import measure\n")
    result = subprocess.run([sys.executable, "-c", FENCED, str(tmp_path), "model.leaky"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "off the path" in result.stderr


def test_bench_imports_are_read():
    text = ("import benches.measure\nfrom benches import lane, train\nfrom benches.logic import build\n"
            "from benches.logic.train import SEEDS\nimport numpy\n\n\ndef late():\n    from benches.model import judge\n")
    assert bench_imports(text) == ["benches.lane", "benches.measure", "benches.model", "benches.model.judge",
                                   "benches.train"]
    assert bench_imports("from benches import logic\nfrom model import eye\n") == []
    with pytest.raises(SyntaxError):
        bench_imports("from benches import (lane\n")


def test_benches_exist():
    assert {"lane.py", "model.py", "drift.py"} <= {path.name for path in BENCHES}
    assert {"build.py", "train.py"} <= {path.name for path in LOGIC}


@pytest.mark.parametrize("path", BENCHES + LOGIC, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_bench_imports_another_bench(path):
    assert bench_imports(path.read_text()) == []


@pytest.mark.parametrize("path", sorted((ROOT / "model").glob("*.py")), ids=lambda path: path.name)
def test_model_names_no_bench(path):
    assert not [name for name in imported(path.read_text()) if name == "benches" or name.startswith("benches.")]
