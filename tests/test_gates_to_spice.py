import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "spice"))

import gates_to_spice  # noqa: E402

CELLS = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=590000u
.ends
"""


def convert(tmp_path, case, pins=None):
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    out, used = tmp_path / "logic.spice", tmp_path / "used.spice"
    command = [sys.executable, str(ROOT / "spice" / "gates_to_spice.py"), str(CASES / case),
               "--cells", str(library), "--out", str(out), "--library", str(used)]
    if pins:
        command += ["--pins", *pins]
    run = subprocess.run(command, capture_output=True, text=True)
    return run, out, used


def lines(path):
    return [line.split() for line in path.read_text().splitlines() if not line.startswith("*")]


def test_ports_bits_assigns_and_constants(tmp_path):
    run, out, used = convert(tmp_path, "gates_small.v", ["Q0", "Q1", "Q2", "D1", "D0", "CLK"])
    assert run.returncode == 0, run.stderr
    subckt, inverter, first, second, output, decap, ends = lines(out)
    assert subckt == [".subckt", "stovik_logic", "Q0", "Q1", "Q2", "D1", "D0", "CLK", "VDDD", "VSSD"]
    assert inverter == ["x_1_", "D1", "VSSD", "VSSD", "VDDD", "VDDD", "n_mid_net", "sky130_fd_sc_hd__inv_1"]
    # pair drives Q[2:1], and the flop of pair[1] takes the constant as its supply
    assert first == ["x_2_", "CLK", "n_mid_net", "VSSD", "VSSD", "VDDD", "VDDD", "Q1", "sky130_fd_sc_hd__dfxtp_1"]
    assert second == ["x_3_", "CLK", "VDDD", "VSSD", "VSSD", "VDDD", "VDDD", "Q2", "sky130_fd_sc_hd__dfxtp_1"]
    assert output[1] == "D0" and output[-2] == "Q0"
    assert decap[-1] == "sky130_fd_sc_hd__decap_3"
    assert ends == [".ends", "stovik_logic"]
    assert "1 without devices dropped" in run.stdout


def test_junction_areas_from_the_width(tmp_path):
    run, _, used = convert(tmp_path, "gates_small.v")
    assert run.returncode == 0, run.stderr
    device = next(line for line in lines(used) if line[0] == "X1")
    sizes = dict(word.split("=") for word in device if "=" in word)
    assert float(sizes["ad"]) == pytest.approx(1.0 * 0.29)
    assert float(sizes["pd"]) == pytest.approx(2 * (1.0 + 0.29))
    assert "tapvpwrvgnd" not in used.read_text()


@pytest.mark.parametrize("case, words", [
    ("gates_ports_joined.v", "port Q[0] is assigned from D[0]"),
    ("gates_unknown_cell.v", "cell sky130_fd_sc_hd__inverter_9 is in no cell netlist"),
    ("gates_cut_short.v", "unexpected end"),
])
def test_bad_netlists_fail(tmp_path, case, words):
    run, out, _ = convert(tmp_path, case)
    assert run.returncode == 1
    assert words in run.stderr
    assert not out.exists()


def test_pin_order_must_name_every_port(tmp_path):
    run, _, _ = convert(tmp_path, "gates_small.v", ["Q0", "Q1", "D1", "D0", "CLK"])
    assert run.returncode == 1
    assert "the ports are not" in run.stderr


def test_value_in_microns():
    assert gates_to_spice.value_um("420000u") == pytest.approx(0.42)
    assert gates_to_spice.value_um("0.42") == pytest.approx(0.42)
