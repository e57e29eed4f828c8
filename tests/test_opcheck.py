import subprocess
import sys
from pathlib import Path

import pytest

from stovik.cli import InputError
from stovik.opcheck import op_fallback

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def test_converged_start():
    assert op_fallback((CASES / "op_converged.log").read_text()) == 0


def test_fallback_start():
    assert op_fallback((CASES / "op_fallback.log").read_text()) == 1


def test_fallback_after_the_start_is_not_counted():
    text = (CASES / "op_converged.log").read_text() + "Note: Transient op started\n"
    assert op_fallback(text) == 0


def test_log_without_transient_fails():
    with pytest.raises(InputError):
        op_fallback((CASES / "op_no_transient.log").read_text())


def test_log_with_unloaded_logic_fails():
    with pytest.raises(InputError, match="did not run"):
        op_fallback((CASES / "op_cosim_unloaded.log").read_text())


def test_log_with_mismatched_logic_ports_fails():
    text = (CASES / "op_converged.log").read_text().replace(
        "Initial Transient Solution",
        "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 19/18.\nInitial Transient Solution")
    with pytest.raises(InputError):
        op_fallback(text)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "stovik.opcheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_the_flag():
    done = run_cli(CASES / "op_fallback.log")
    assert done.returncode == 0
    assert done.stdout.strip() == "op_fallback = 1"


def test_cli_missing_log_fails():
    done = run_cli(CASES / "no_such.log")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error:")


def test_cli_unloaded_logic_fails():
    done = run_cli(CASES / "op_cosim_unloaded.log")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "co-simulation" in done.stderr
