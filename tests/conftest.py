"""Shared helpers for the measurement tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure.report import run  # noqa: E402


def figures(text):
    """Return the (name, value) pairs of every 'name = value' line."""
    pairs = []
    for line in text.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            pairs.append((name.strip(), float(value)))
    return pairs


class Result:
    def __init__(self, code, out, err):
        self.code, self.out, self.err = code, out, err
        self.figures = figures(out)

    def values(self, name):
        return [value for key, value in self.figures if key == name]


@pytest.fixture
def script(capsys):
    """Run a script's main in this process, as its command line would."""
    def call(module, *args):
        code = run(module.main, [str(arg) for arg in args])
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)
    return call


@pytest.fixture
def simulate(tmp_path):
    """Run a deck from tests/cases with plain ngspice in a folder of its own."""
    def call(deck, *extra):
        for name in (deck, *extra):
            shutil.copy(CASES / name, tmp_path / name)
        for include in CASES.glob("*.inc"):
            shutil.copy(include, tmp_path / include.name)
        completed = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True,
                                   text=True, timeout=60)
        log = completed.stdout + completed.stderr
        (tmp_path / "run.log").write_text(log)
        assert completed.returncode == 0, log
        assert "error" not in log.lower(), log
        return tmp_path
    return call
