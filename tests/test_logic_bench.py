import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([a-z_]+) = (\d+)")

THERMOMETER = "thermometer[index] = (unary_count > index);"
CELL_REGISTER = "always_ff @(posedge CLK or negedge run_n)"


def copy_project(tmp_path, replace=None):
    """Copy the logic, the model and the benches, with one RTL line changed."""
    for part in ["rtl/stovik_logic.sv", "rtl/stovik_model.sv", "tests/logic", "tests/cases/logic_params.txt",
                 "tests/faults/decoder_off_by_one.patch"]:
        source = ROOT / part
        target = tmp_path / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    if replace:
        logic = tmp_path / "rtl/stovik_logic.sv"
        text = logic.read_text()
        old, new = replace
        assert text.count(old) == 1
        logic.write_text(text.replace(old, new))
    return tmp_path


def run_bench(project, params=None):
    environment = None
    if params is not None:
        environment = dict(os.environ, STOVIK_LOGIC_PARAMS=str(params))
    return subprocess.run(["bash", str(project / "tests/logic/run.sh"), str(project / "out")],
                          capture_output=True, text=True, env=environment)


def figures(run):
    assert run.returncode == 0, run.stderr
    return {name: int(value) for name, value in FIGURE.findall(run.stdout)}


def test_design_passes(tmp_path):
    result = figures(run_bench(copy_project(tmp_path)))
    assert result["failures"] == 0
    assert result["reset_unknowns"] == 0
    assert result["checks"] > 4000


def test_planted_decoder_fault_fails(tmp_path):
    project = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/decoder_off_by_one.patch"], cwd=project, check=True,
                   capture_output=True)
    assert figures(run_bench(project))["failures"] > 0


@pytest.mark.parametrize("replace", [
    # u2 and u7 trade places: 0.16 LSB at low range, under a factor of 2 above the tolerance
    (THERMOMETER, THERMOMETER + "\n    {thermometer[2], thermometer[7]} = {thermometer[7], thermometer[2]};"),
    # one edge early: a single synchroniser stage
    ("wire run_n = release_sync[1];", "wire run_n = release_sync[0];"),
    # one edge late: a third synchroniser stage
    ("wire run_n = release_sync[1];", "logic late_stage;\n  always_ff @(posedge CLK or negedge RST_N)\n"
     "    if (!RST_N) late_stage <= 0; else late_stage <= release_sync[1];\n  wire run_n = late_stage;"),
    # loads on the falling edge
    (CELL_REGISTER, "always_ff @(negedge CLK or negedge run_n)"),
], ids=["cells_swapped", "edge_early", "edge_late", "falling_edge"])
def test_logic_slips_fail(tmp_path, replace):
    assert figures(run_bench(copy_project(tmp_path, replace)))["failures"] > 0


def test_reset_without_asynchronous_clear_leaves_unknowns(tmp_path):
    project = copy_project(tmp_path, (CELL_REGISTER, "always_ff @(posedge CLK)"))
    assert figures(run_bench(project))["reset_unknowns"] > 0


@pytest.mark.parametrize("bench, line", [
    ("stovik_logic_tb.sv", '$display("failures = %0d", failures);'),
    ("stovik_reset_tb.sv", '$display("reset_unknowns = %0d", unknowns);'),
], ids=["no_failures_line", "no_reset_unknowns_line"])
def test_bench_without_a_figure_fails(tmp_path, bench, line):
    project = copy_project(tmp_path)
    source = project / "tests/logic" / bench
    text = source.read_text()
    assert text.count(line) == 1
    source.write_text(text.replace(line, ""))
    run = run_bench(project)
    assert run.returncode != 0 and "gives no" in run.stderr


def test_missing_parameter_fails(tmp_path):
    project = copy_project(tmp_path)
    params = project / "short_params.txt"
    lines = (project / "tests/cases/logic_params.txt").read_text().splitlines()
    params.write_text("\n".join(line for line in lines if not line.startswith("binary_high_2")) + "\n")
    assert run_bench(project, params).returncode != 0


def test_garbled_parameter_fails(tmp_path):
    project = copy_project(tmp_path)
    params = project / "garbled_params.txt"
    params.write_text((project / "tests/cases/logic_params.txt").read_text().replace("6.40000e-07", "6.4e-07 nA"))
    assert run_bench(project, params).returncode != 0


def test_missing_parameter_file_fails(tmp_path):
    project = copy_project(tmp_path)
    assert run_bench(project, project / "no_such_file.txt").returncode != 0
