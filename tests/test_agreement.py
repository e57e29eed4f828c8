import numpy as np
import pytest

from stovik import agreement, modelramp
from stovik.cli import InputError

LSB = 40e-9
CODES = np.arange(256)


def ramp(lsb=LSB, offset=2e-11):
    return offset + lsb * CODES


# AGREEMENT
@pytest.mark.parametrize("first, second, code", [(0.1, -0.2, 200), (-0.2, 0.1, 100)])
def test_worst_code_either_order(first, second, code):
    model = ramp()
    model[100] += first * LSB
    model[200] += second * LSB
    result = agreement.agreement(ramp(), model)
    assert result.worst_lsb == pytest.approx(0.2, abs=1e-9)
    assert result.worst_code == code


def test_lsb_is_the_transistors_end_point_line():
    # The same 8 nA difference is half as many LSB against a ramp twice as steep
    model = ramp(2 * LSB)
    model[50] += 8e-9
    assert agreement.agreement(ramp(2 * LSB), model).worst_lsb == pytest.approx(0.1, abs=1e-9)
    assert agreement.agreement(ramp(2 * LSB) - 1e-9, ramp(2 * LSB)).worst_lsb == pytest.approx(0.0125, abs=1e-9)


def test_short_ramp_fails():
    with pytest.raises(InputError, match="both ramps need 256 codes"):
        agreement.agreement(ramp()[:255], ramp()[:255])


def test_flat_transistors_fail():
    with pytest.raises(InputError, match="is not positive"):
        agreement.agreement(np.zeros(256), ramp())


def test_cli_writes_the_ramp(command, write_table, tmp_path):
    transistors = write_table("held.txt", code=CODES, iout=ramp())
    shifted = ramp()
    shifted[17] -= 0.3 * LSB
    model = write_table("model.txt", code=CODES, iout=shifted)
    out = tmp_path / "ramp.txt"
    figures = command("agreement", transistors, model, "--out", out).figures
    assert figures == {"error_lsb": pytest.approx(0.3, abs=1e-6), "error_code": 17}
    lines = out.read_text().splitlines()
    assert lines[0] == "code iout_transistors iout_model"
    assert len(lines) == 257
    assert [float(value) for value in lines[18].split()] == pytest.approx([17, ramp()[17], shifted[17]], rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("model_ramp_garbled.txt", "line 101: long row, 3 values under 2 names"),
    ("model_ramp_short.txt", "255 codes, the transfer needs 256"),
])
def test_cli_bad_model_table_fails(command, case, write_table, tmp_path, name, message):
    transistors = write_table("held.txt", code=CODES, iout=ramp())
    error = command("agreement", transistors, case(name), "--out", tmp_path / "ramp.txt").error()
    assert message in error
    assert not (tmp_path / "ramp.txt").exists()


def test_cli_missing_transistors_fail(command, write_table, tmp_path):
    model = write_table("model.txt", code=CODES, iout=ramp())
    error = command("agreement", tmp_path / "absent.txt", model, "--out", tmp_path / "ramp.txt").error()
    assert "absent.txt: No such file or directory" in error


# MODEL'S OWN RAMP
@pytest.mark.parametrize("scale, error", [(1.02, 2.0), (0.97, -3.0)])
def test_fullscale_error_sign_and_size(scale, error):
    assert modelramp.fullscale_error_pct(scale * LSB * CODES, LSB) == pytest.approx(error, abs=1e-9)


def test_ramp_figures(command, write_table):
    transfer = ramp()
    transfer[128:] += 0.25 * LSB
    low = write_table("low.txt", code=CODES, iout=transfer)
    high = write_table("high.txt", code=CODES, iout=ramp(4 * LSB) * 1.01)
    figures = command("modelramp", low, high, "--lsb-low", LSB, "--lsb-high", 4 * LSB).figures
    lsb = (transfer[-1] - transfer[0]) / 255
    assert figures["dnl_lsb"] == pytest.approx((1.25 * LSB) / lsb - 1, abs=1e-6)
    assert figures["fullscale_low_error_pct"] == pytest.approx(100 * (transfer[-1] / (255 * LSB) - 1), abs=1e-6)
    assert figures["fullscale_high_error_pct"] == pytest.approx(100 * (ramp(4 * LSB)[-1] * 1.01 / (255 * 4 * LSB) - 1),
                                                                abs=1e-6)


@pytest.mark.parametrize("low_step, high_step, dnl", [(0.3, 0.1, 0.3), (0.1, 0.3, 0.3)])
def test_ramp_worst_of_both_ranges_either_order(command, write_table, low_step, high_step, dnl):
    def stepped(lsb, step):
        # One code step short by step LSB at code 100, the other codes spread the rest
        transfer = lsb * CODES.astype(float)
        transfer[100:] -= step * lsb
        return transfer
    low = write_table("low.txt", code=CODES, iout=stepped(LSB, low_step))
    high = write_table("high.txt", code=CODES, iout=stepped(4 * LSB, high_step))
    figures = command("modelramp", low, high, "--lsb-low", LSB, "--lsb-high", 4 * LSB).figures
    line = (255 - dnl) / 255
    assert figures["dnl_lsb"] == pytest.approx(abs((1 - dnl) / line - 1), abs=1e-6)


def test_ramp_at_the_wrong_range_fails(command, write_table):
    low = write_table("low.txt", code=CODES, iout=ramp())
    high = write_table("high.txt", code=CODES, iout=ramp())
    assert "not near the nominal" in command("modelramp", low, high, "--lsb-low", LSB, "--lsb-high", 4 * LSB).error()


def test_ramp_missing_high_table_fails(command, write_table, tmp_path):
    low = write_table("low.txt", code=CODES, iout=ramp())
    error = command("modelramp", low, tmp_path / "absent.txt", "--lsb-low", LSB, "--lsb-high", 4 * LSB).error()
    assert "absent.txt" in error
