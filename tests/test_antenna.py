import os
import subprocess

import pytest

from conftest import CASES, ROOT, Run

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/magic/sky130A.magicrc")


def gate_with_wire(folder, wire_um):
    script = f"set wire {wire_um}\nsource {CASES / 'antenna_gate.tcl'}\n"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC], input=script, text=True,
                   cwd=folder, capture_output=True, check=True)
    assert (folder / "antenna_gate.mag").exists()


def check(folder, cell="antenna_gate"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "out"))
    result = subprocess.run(["bash", "layout/antenna.sh", cell, str(folder)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    return Run(result.returncode, result.stdout, result.stderr)


def test_long_gate_wire_is_caught(tmp_path):
    gate_with_wire(tmp_path, 100)
    assert check(tmp_path).figures["antenna_violations"] > 0


def test_short_gate_wire_passes(tmp_path):
    gate_with_wire(tmp_path, 2)
    assert check(tmp_path).figures == {"antenna_violations": 0}


def test_missing_cell_fails(tmp_path):
    gate_with_wire(tmp_path, 2)
    assert "no " in check(tmp_path, "nocell").error()
