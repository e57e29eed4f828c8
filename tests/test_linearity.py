import numpy as np
import pytest

from stovik import linearity
from stovik.cli import InputError

UNIT = 40e-9
WEIGHTS = np.array([1, 2, 4, 8] + [16] * 15)


def from_log(path):
    return linearity.linearity(linearity.transfer_from_cells(linearity.read_cells(path)))


def ramp(*steps, offset=1e-11):
    """Unit ramp with extra (code, units) added to every code from that code on."""
    transfer = np.arange(256, dtype=float)
    for code, units in steps:
        transfer[code:] += units
    return offset + UNIT * transfer


# CELL MAP
def test_cells_follow_binary_bits_and_thermometer():
    cells = 1.0 + np.arange(19) / 100
    transfer = linearity.transfer_from_cells(cells)
    assert transfer[0] == 0
    assert transfer[15] == pytest.approx(cells[0:4].sum())
    assert transfer[16] == pytest.approx(cells[4])
    assert transfer[0x35] == pytest.approx(cells[0] + cells[2] + cells[4] + cells[5] + cells[6])
    assert transfer[0xF0] == pytest.approx(cells[4:19].sum())
    assert transfer[255] == pytest.approx(cells.sum())


# CELL CURRENTS
def test_ideal_cells_are_linear(case):
    result = from_log(case("cells_ideal.log"))
    assert result.lsb == pytest.approx(UNIT, rel=1e-12)
    assert result.dnl_lsb < 1e-9 and result.inl_lsb < 1e-9


def test_binary_cell_half_a_unit_high(case):
    # Cell 3 at 8.5 units: full scale 255.5 units, step +0.5 unit where bit 3 sets and -0.5 where it clears
    result = from_log(case("cells_binary3_high.log"))
    assert result.lsb == pytest.approx(255.5 / 255 * UNIT, rel=1e-9)
    assert result.dnl[8 - 1] == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-9)
    assert result.dnl[16 - 1] == pytest.approx(0.5 * 255 / 255.5 - 1, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(1 - 127.5 / 255.5, abs=1e-9)
    assert result.dnl_code % 16 == 0
    assert result.inl[8] == pytest.approx(123.5 / 255.5, abs=1e-9)
    assert result.inl[247] == pytest.approx(-123.5 / 255.5, abs=1e-9)
    assert result.inl_lsb == pytest.approx(123.5 / 255.5, abs=1e-9)


@pytest.mark.parametrize("name, dnl_code, inl_code", [
    ("cells_unary_first_worst.log", 16, 16),
    ("cells_unary_last_worst.log", 240, 239),
])
def test_unary_cells_worst_first_then_last(case, name, dnl_code, inl_code):
    # Unary cells 4 and 18 high by 0.4 and 0.2 units, in either order
    result = from_log(case(name))
    assert result.dnl_lsb == pytest.approx(1.4 * 255 / 255.6 - 1, abs=1e-9)
    assert result.dnl_code == dnl_code
    assert result.inl_lsb == pytest.approx(92.4 / 255.6, abs=1e-9)
    assert result.inl_code == inl_code


def test_cell_printed_again_with_the_same_value_is_kept(case):
    assert from_log(case("cells_repeated.log")).dnl_lsb < 1e-9


@pytest.mark.parametrize("name, message", [
    ("cells_missing.log", "no icell7$"),
    ("cells_twice.log", "line 32: icell5 printed twice, 6.4e-07 and 6.41e-07"),
    ("cells_garbled.log", "line 22: icell9 = '6.4O00000000e-07' is not a number"),
    ("cells_nan.log", "line 25: icell12 = nan is not a finite number"),
    ("cells_cut_short.log", "line 22: icell9: 6.400000000 has no exponent, so the number was cut short"),
    ("cells_zero.log", r"icell7 = 0 A is 0 A a unit, outside the plausible 1e-08 to 6.4e-07 A"),
    ("cells_tenfold.log", "icell12 = 6.4e-06 A is 4e-07 A a unit, more than 50% from the median unit of 4e-08 A"),
    ("cells_negative.log", r"icell0 = -4e-08 A is -4e-08 A a unit, outside the plausible"),
])
def test_bad_log_fails(case, name, message):
    with pytest.raises(InputError, match=message):
        linearity.read_cells(case(name))


def test_transfer_of_the_wrong_sign_fails():
    with pytest.raises(InputError, match="full scale .* is not positive"):
        linearity.linearity(-ramp())


@pytest.mark.parametrize("unit, passes", [(10e-9, True), (9.9e-9, False), (640e-9, True), (646e-9, False)])
def test_window_edges_of_the_unit_current(unit, passes):
    cells = linearity.WEIGHTS * unit
    if passes:
        linearity.check_window(cells, "run.log")
    else:
        with pytest.raises(InputError, match="outside the plausible"):
            linearity.check_window(cells, "run.log")


@pytest.mark.parametrize("scale, passes", [(1.49, True), (1.51, False), (0.51, True), (0.49, False)])
def test_spread_from_the_median_unit(scale, passes):
    cells = linearity.WEIGHTS * 40e-9
    cells[10] *= scale
    if passes:
        linearity.check_window(cells, "run.log")
    else:
        with pytest.raises(InputError, match="icell10 .* from the median unit of 4e-08 A"):
            linearity.check_window(cells, "run.log")


def test_window_takes_each_cell_by_its_weight():
    # 16 units' worth in binary cell 0 is a unit 16 times too large
    cells = linearity.WEIGHTS * 40e-9
    cells[0] = 16 * 40e-9
    with pytest.raises(InputError, match="icell0 = 6.4e-07 A is 6.4e-07 A a unit"):
        linearity.check_window(cells, "run.log")


def test_cli_on_cell_log(cli, case):
    figures = cli("linearity", case("cells_binary3_high.log")).figures
    assert list(figures) == ["dnl_lsb", "inl_lsb", "lsb_na"]
    assert figures["dnl_lsb"] == pytest.approx(1 - 127.5 / 255.5, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(123.5 / 255.5, rel=1e-5)
    assert figures["lsb_na"] == pytest.approx(255.5 / 255 * 40, rel=1e-5)


def test_cli_on_log_without_a_cell_fails(cli, case):
    assert "no icell7" in cli("linearity", case("cells_missing.log")).error()


@pytest.mark.parametrize("name, message", [
    ("cells_garbled.log", "is not a number"),
    ("cells_negative.log", "outside the plausible"),
    ("cells_cut_short.log", "has no exponent"),
    ("absent.log", "No such file"),
])
def test_command_on_bad_log_fails(command, case, tmp_path, name, message):
    path = tmp_path / name if name == "absent.log" else case(name)
    assert message in command("linearity", path).error()


# MEASURED TRANSFER
def test_one_step_of_three_tenths_at_code_16():
    result = linearity.linearity(ramp((16, 0.3)))
    assert result.lsb == pytest.approx(255.3 / 255 * UNIT, rel=1e-9)
    assert result.dnl[16 - 1] == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-9)
    assert result.dnl_code == 16
    assert result.inl[16] == pytest.approx(0.3 * 239 / 255.3, abs=1e-9)
    assert result.inl_lsb == pytest.approx(0.3 * 239 / 255.3, abs=1e-9)
    assert result.inl_code == 16


@pytest.mark.parametrize("steps, dnl_code, inl_lsb, inl_code", [
    (((3, 0.4), (250, 0.2)), 3, 100.2 / 255.6, 3),
    (((3, 0.2), (250, 0.4)), 250, 98.4 / 255.6, 249),
])
def test_transfer_worst_first_then_last(steps, dnl_code, inl_lsb, inl_code):
    result = linearity.linearity(ramp(*steps))
    assert result.dnl_lsb == pytest.approx(1.4 * 255 / 255.6 - 1, abs=1e-9)
    assert result.dnl_code == dnl_code
    assert result.inl_lsb == pytest.approx(inl_lsb, abs=1e-9)
    assert result.inl_code == inl_code


def test_table_reads_back_to_the_same_figures(write_table):
    path = write_table("transfer.txt", code=np.arange(256), iout=ramp((16, 0.3)))
    result = linearity.linearity(linearity.read_transfer(path))
    assert result.dnl_lsb == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-6)
    assert result.inl_lsb == pytest.approx(0.3 * 239 / 255.3, abs=1e-6)


def test_cli_on_codes_table(cli, write_table):
    path = write_table("transfer.txt", time=np.arange(256) * 3.846e-7, code=np.arange(256), iout=ramp((16, 0.3)))
    figures = cli("linearity", "--codes", path).figures
    assert list(figures) == ["dnl_lsb", "inl_lsb", "lsb_na"]
    assert figures["dnl_lsb"] == pytest.approx(1.3 * 255 / 255.3 - 1, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(0.3 * 239 / 255.3, rel=1e-5)
    assert figures["lsb_na"] == pytest.approx(255.3 / 255 * 40, rel=1e-5)


def test_sourced_current_is_refused(write_table):
    path = write_table("transfer.txt", code=np.arange(256), iout=-ramp())
    with pytest.raises(InputError, match="IOUT must be the sink current as a positive number"):
        linearity.read_transfer(path)


def test_codes_out_of_order_fail(command, write_table):
    codes = np.arange(256)
    codes[[100, 101]] = codes[[101, 100]]
    path = write_table("transfer.txt", code=codes, iout=ramp())
    assert "row 101 holds code 101 where 100 belongs" in command("linearity", "--codes", path).error()


def test_transfer_of_255_codes_fails(write_table):
    path = write_table("transfer.txt", code=np.arange(255), iout=ramp()[:255])
    with pytest.raises(InputError, match="255 codes, the transfer needs 256"):
        linearity.read_transfer(path)


def test_table_without_iout_fails(case):
    with pytest.raises(InputError, match="no column code"):
        linearity.read_transfer(case("table_ngspice.txt"))


@pytest.mark.parametrize("arguments", [[], ["a.log", "--codes", "b.txt"]])
def test_command_wants_one_input(command, arguments):
    assert "give either a run log or --codes TABLE" in command("linearity", *arguments).error()
