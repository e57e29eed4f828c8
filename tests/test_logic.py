import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_single_pulses_after_reset(tmp_path):
    program = tmp_path / "reset_pulses.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", program, ROOT / "rtl/stovik_logic.sv",
                    ROOT / "tests/logic/reset_pulses_tb.sv"], check=True)
    run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, check=True)
    assert "FAIL" not in run.stdout, run.stdout
    assert "ALL PASS" in run.stdout, run.stdout
