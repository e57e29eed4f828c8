import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from stovik.cli import InputError  # noqa: E402


def items(*numbers):
    return [{"row": "r", "where": f"run {index}", "value": str(number), "unit": "", "netlist": ""}
            for index, number in enumerate(numbers)]


@pytest.mark.parametrize("numbers, where", [((0.1, 0.4, 0.2), "run 1"), ((0.4, 0.1, 0.2), "run 0")])
def test_worst_of_a_maximum_in_either_order(numbers, where):
    assert plots.worst({"max": 0.5}, items(*numbers))["where"] == where


@pytest.mark.parametrize("numbers, where", [((70.5, 76.8), "run 0"), ((76.8, 70.5), "run 1")])
def test_worst_of_a_minimum_in_either_order(numbers, where):
    assert plots.worst({"min": 60}, items(*numbers))["where"] == where


def test_worst_of_a_window_is_nearest_either_edge():
    # -1.7% sits 3.3 from -5, +1.4% sits 3.6 from +5
    assert plots.worst({"min": -5, "max": 5}, items(1.4, -1.7))["value"] == "-1.7"
    assert plots.worst({"min": 0.3, "max": 0.45}, items(0.34, 0.42))["value"] == "0.42"


def test_values_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((ROOT / "tests/cases/values_good.csv").read_text())
    [row] = plots.values(tmp_path)
    assert row["row"] == "dnl" and float(row["value"]) == 0.2


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(InputError, match="no file"):
        plots.values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((ROOT / "tests/cases/values_garbled.csv").read_text())
    with pytest.raises(InputError, match="not signoff's values table"):
        plots.values(tmp_path)


def test_a_missing_run_fails(tmp_path, capsys):
    assert plots.main(["tables", str(tmp_path)]) == 1
    assert "no file" in capsys.readouterr().err


def test_ramp_table(tmp_path):
    ramp = tmp_path / "ramp.txt"
    ramp.write_text("code iout_transistors iout_model\n0 1e-11 2e-11\n1 4.0e-08 4.1e-08\n")
    codes, transistors, model = plots.ramp_table(ramp)
    assert list(codes) == [0, 1] and transistors[1] == 4.0e-8 and model[1] == 4.1e-8


@pytest.mark.parametrize("text, words", [
    ("code iout_model iout_transistors\n0 1e-11 2e-11\n", "header"),
    ("code iout_transistors iout_model\n0 1e-11\n", "three finite numbers"),
    ("code iout_transistors iout_model\n0 1e-11 abc\n", "could not convert"),
    ("code iout_transistors iout_model\n0 1e-11 nan\n", "three finite numbers"),
])
def test_garbled_ramp_fails(tmp_path, text, words):
    ramp = tmp_path / "ramp.txt"
    ramp.write_text(text)
    with pytest.raises(InputError, match=words):
        plots.ramp_table(ramp)
