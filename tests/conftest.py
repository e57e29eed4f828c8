import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)")

# Plain `pytest tests` puts only tests/ on the path
sys.path.insert(0, str(ROOT))


class Run:
    def __init__(self, code, stdout, stderr):
        self.code = code
        self.stdout = stdout
        self.stderr = stderr

    @property
    def figures(self):
        assert self.code == 0, self.stderr
        assert self.stderr == ""
        matches = [FIGURE.fullmatch(line) for line in self.stdout.splitlines()]
        assert matches and all(matches), self.stdout
        figures = {match[1]: float(match[2]) for match in matches}
        assert len(figures) == len(matches), self.stdout
        return figures

    def error(self):
        assert self.code == 1, (self.code, self.stdout, self.stderr)
        assert self.stdout == ""
        lines = self.stderr.splitlines()
        assert len(lines) == 1 and lines[0].startswith("error: "), self.stderr
        return lines[0]


@pytest.fixture
def cli():
    # The interpreter itself, because a shim on PATH may need the HOME that tests run without
    def run(module, *arguments):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        done = subprocess.run([sys.executable, "-m", f"stovik.{module}", *map(str, arguments)], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
        return Run(done.returncode, done.stdout, done.stderr)
    return run


@pytest.fixture
def command(capsys):
    # In-process twin of cli, for the many cases that need no new interpreter
    from stovik.cli import run as run_main

    def run(module, *arguments):
        main = importlib.import_module(f"stovik.{module}").main
        code = run_main(main, [str(argument) for argument in arguments])
        stdout, stderr = capsys.readouterr()
        return Run(code, stdout, stderr)
    return run


@pytest.fixture
def case():
    def path(name):
        found = CASES / name
        assert found.is_file(), found
        return found
    return path


@pytest.fixture
def write_table(tmp_path):
    # The layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    def write(name, **columns):
        path = tmp_path / name
        values = np.column_stack([np.asarray(column, dtype=float) for column in columns.values()])
        lines = ["".join(f" {column:<15}" for column in columns)]
        lines += ["".join(f"{value: .8e} " for value in row) for row in values]
        path.write_text("\n".join(lines) + "\n")
        return path
    return write
