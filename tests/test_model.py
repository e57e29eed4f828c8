import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOAD_EDGE_NS = 350.0
DELAY_NS = 4.0
TAU_OUT_NS = 5e3 * (2e-12 + 4e-13) * 1e9


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", path, ROOT / "rtl/stovik_logic.sv", ROOT / "rtl/stovik_model.sv",
                    ROOT / "tests/model/model_tb.sv"], check=True)
    return path


def simulate(program, params, code=255, range_pin=0, en_low=None, en_high=None):
    enable = [f"+en_low={en_low}"] * (en_low is not None) + [f"+en_high={en_high}"] * (en_high is not None)
    done = subprocess.run(["vvp", "-n", program, f"+stovik_params={params}", f"+code={code}", f"+range={range_pin}",
                           *enable], capture_output=True, text=True, timeout=60)
    return done


def trace(program, name="model_params.txt", **options):
    done = simulate(program, CASES / name, **options)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit()]
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1]


def at(times, current, when):
    return float(np.interp(when, times, current))


def cells(scale=1.0):
    unary = [scale * (640e-9 + cell * 1e-9) for cell in range(15)]
    binary = [scale * ((1 << cell) * 40e-9 + 0.1e-9 * (cell + 1)) for cell in range(4)]
    return unary, binary, scale * 2e-11


# STEADY CURRENT
@pytest.mark.parametrize("code, range_pin", [(0x35, 0), (0x35, 1), (0xF0, 0), (0x0F, 1), (255, 0)])
def test_settled_current_is_offset_plus_selected_cells(program, code, range_pin):
    unary, binary, offset = cells(4.0 if range_pin else 1.0)
    expected = offset + sum(unary[:code >> 4]) + sum(binary[bit] for bit in range(4) if code >> bit & 1)
    times, current = trace(program, code=code, range_pin=range_pin)
    assert at(times, current, 590) == pytest.approx(expected, rel=1e-9)


def test_cell_current_array_follows_range(program, tmp_path):
    # The hierarchical array is what a bench reads: the high range is four times the low here
    _, low = trace(program, code=16, range_pin=0)
    _, high = trace(program, code=16, range_pin=1)
    assert (high[-1] - 8e-11) == pytest.approx(4 * (low[-1] - 2e-11), rel=1e-9)


# TIMING
def test_third_edge_after_release_loads_the_code(program):
    times, current = trace(program)
    assert at(times, current, LOAD_EDGE_NS - 0.5) == pytest.approx(2e-11, rel=1e-9)
    assert at(times, current, LOAD_EDGE_NS + DELAY_NS - 0.5) == pytest.approx(2e-11, rel=1e-9)
    assert at(times, current, LOAD_EDGE_NS + DELAY_NS + 5) > 1e-6


def test_output_pole_is_load_and_pin_capacitance(program):
    # One time constant after the cells switch, the step is 1 - 1/e of the way
    unary, binary, offset = cells()
    full = offset + sum(unary) + sum(binary)
    times, current = trace(program)
    share = (at(times, current, LOAD_EDGE_NS + DELAY_NS + TAU_OUT_NS) - offset) / (full - offset)
    assert share == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_gate_charge_and_cell_node_lag(program):
    # 255 units of 0.2 fC jump the output by -51 fC/tau_out, and a quarter of the current lags 5 ns
    times, plain = trace(program)
    _, lagged = trace(program, "model_params_kick_lag.txt")
    switch = LOAD_EDGE_NS + DELAY_NS
    unary, binary, offset = cells()
    full = offset + sum(unary) + sum(binary)
    jump = -255 * 2e-16 / (TAU_OUT_NS * 1e-9)
    assert at(times, lagged, switch + 0.001) - at(times, plain, switch + 0.001) == pytest.approx(jump, rel=0.01)
    assert at(times, lagged, 590) == pytest.approx(full, rel=1e-6)
    assert at(times, lagged, switch + 20) < at(times, plain, switch + 20)


# ENABLE
# model_params_wake.txt sets a wake time of 100 ns
def test_code_loaded_while_en_is_low_appears_wake_time_after_en_rises(program):
    unary, binary, offset = cells()
    full = offset + sum(unary) + sum(binary)
    times, current = trace(program, "model_params_wake.txt", en_low=1, en_high=400)
    assert abs(at(times, current, 300)) < 1e-15
    assert abs(at(times, current, 450)) < 1e-15
    assert abs(at(times, current, 499)) < 1e-15
    assert at(times, current, 500 + TAU_OUT_NS) == pytest.approx((1 - math.exp(-1)) * full, rel=2e-3)
    assert at(times, current, 595) == pytest.approx(full, rel=1e-3)


def test_en_falling_turns_the_output_off(program):
    unary, binary, offset = cells()
    full = offset + sum(unary) + sum(binary)
    times, current = trace(program, "model_params_wake.txt", en_low=450)
    assert at(times, current, 449) == pytest.approx(full, rel=1e-3)
    assert at(times, current, 450 + TAU_OUT_NS) == pytest.approx(math.exp(-1) * full, rel=2e-3)
    assert at(times, current, 595) < 1e-3 * full


def test_wake_cut_short_restarts_from_the_next_rise(program):
    # EN rises at 400 ns, falls at 450 and rises at 480: the output stays off until 580 ns
    times, current = trace(program, "model_params_wake.txt", en_low=1, en_high=400)
    assert at(times, current, 520) > 1e-6
    _, cut = trace_cut(program)
    assert abs(at(times, cut, 520)) < 1e-15 and abs(at(times, cut, 579)) < 1e-15
    assert at(times, cut, 599) > 1e-6


def trace_cut(program):
    path = Path(program).parent / "model_tb_cut.vvp"
    source = (ROOT / "tests/model/model_tb.sv").read_text()
    cut = source.replace("endmodule", "  initial begin #450 EN = 0; #30 EN = 1; end\nendmodule")
    bench = Path(program).parent / "model_tb_cut.sv"
    bench.write_text(cut)
    subprocess.run(["iverilog", "-g2012", "-o", path, ROOT / "rtl/stovik_logic.sv", ROOT / "rtl/stovik_model.sv", bench],
                   check=True)
    done = simulate(path, CASES / "model_params_wake.txt", en_low=1, en_high=400)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.array([line.split() for line in done.stdout.splitlines() if line[:1].isdigit()], dtype=float)
    return table[:, 0], table[:, 1]


def test_missing_wake_time_is_fatal(program, tmp_path):
    params = tmp_path / "no_wake.txt"
    params.write_text("".join(line + "\n" for line in (CASES / "model_params.txt").read_text().splitlines()
                              if not line.startswith("wake_time")))
    done = simulate(program, params)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert "no wake_time in the parameter file" in done.stdout + done.stderr


# PARAMETER FILE
def test_missing_name_is_fatal(program):
    done = simulate(program, CASES / "model_params_missing.txt")
    assert done.returncode != 0
    assert "no cell_node_tau in the parameter file" in done.stdout + done.stderr


def test_missing_file_is_fatal(program, tmp_path):
    done = simulate(program, tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_garbled_line_is_fatal(program):
    done = simulate(program, CASES / "model_params_garbled.txt")
    assert done.returncode != 0
    assert "line 44 is not one name and one number" in done.stdout + done.stderr


# RAMP BENCH
@pytest.fixture(scope="module")
def ramp_program(tmp_path_factory):
    path = tmp_path_factory.mktemp("ramp") / "ramp.vvp"
    subprocess.run(["iverilog", "-g2012", "-Pstovik_model_ramp_tb.MODEL_STEP_NS=50", "-o", path,
                    ROOT / "rtl/stovik_logic.sv", ROOT / "rtl/stovik_model.sv", ROOT / "benches/stovik_model_ramp_tb.sv"],
                   check=True)
    return path


def run_ramp(program, stimulus, out, range_pin=0):
    return subprocess.run(["vvp", "-n", program, f"+stovik_params={CASES / 'model_params.txt'}",
                           f"+stimulus={stimulus}", f"+range={range_pin}", f"+out={out}"],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("range_pin", [0, 1])
def test_ramp_reads_every_code_settled(ramp_program, tmp_path, range_pin):
    out = tmp_path / "ramp.txt"
    done = run_ramp(ramp_program, ROOT / "benches/function_stimulus.txt", out, range_pin)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(out, skiprows=1)
    unary, binary, offset = cells(4.0 if range_pin else 1.0)
    expected = [offset + sum(unary[:code >> 4]) + sum(binary[bit] for bit in range(4) if code >> bit & 1)
                for code in range(256)]
    assert table[:, 0].tolist() == list(range(256))
    assert table[:, 1] == pytest.approx(expected, rel=1e-9)


def test_ramp_garbled_stimulus_fails(ramp_program, tmp_path):
    done = run_ramp(ramp_program, CASES / "stimulus_garbled.txt", tmp_path / "ramp.txt")
    assert done.returncode != 0
    assert "line 8: a state that is not 0s or 1s" in done.stdout + done.stderr


def test_ramp_missing_stimulus_fails(ramp_program, tmp_path):
    done = run_ramp(ramp_program, tmp_path / "absent.txt", tmp_path / "ramp.txt")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr
