import pytest

from stovik import held, wrdata
from stovik.cli import InputError

LSB = 40e-9


def compare(case, name, lsb=LSB):
    held_table = wrdata.read(case(name))
    dc_table = wrdata.read(case("held_dc.txt"))
    return held.held_error(held_table["code"], held_table["iout"], dc_table["code"], dc_table["iout"], lsb)


@pytest.mark.parametrize("name, code, row", [
    ("held_worst_early.txt", 255, 2),
    ("held_worst_late.txt", 240, 7),
])
def test_worst_code_early_then_late(case, name, code, row):
    # Errors of -0.62 and +0.41 LSB, then +0.62 and -0.41 LSB, among smaller ones
    result = compare(case, name)
    assert result.worst_lsb == pytest.approx(0.62, abs=1e-6)
    assert result.worst_code == code
    assert result.worst_row == row
    assert result.error_lsb[0] == pytest.approx(0.05, abs=1e-6)


def test_lsb_scales_the_error(case):
    assert compare(case, "held_worst_early.txt", lsb=2 * LSB).worst_lsb == pytest.approx(0.31, abs=1e-6)


def test_held_code_without_a_dc_value_fails(case):
    with pytest.raises(InputError, match="row 5: code 129 has no DC value"):
        compare(case, "held_codes_differ.txt")


def test_pairs_by_code_whatever_the_order():
    # Code 16 held twice and code 15 once, DC listed in another order: errors 0.25, 0.5 and 0.75 LSB
    result = held.held_error([16, 15, 16], [650e-9, 620e-9, 670e-9], [15, 16], [600e-9, 640e-9], LSB)
    assert result.error_lsb.tolist() == pytest.approx([0.25, 0.5, 0.75], abs=1e-9)
    assert (result.worst_code, result.worst_row) == (16, 3)


def test_dc_code_never_held_fails():
    with pytest.raises(InputError, match="code 15 at DC is never held"):
        held.held_error([16], [640e-9], [15, 16], [600e-9, 640e-9], LSB)


def test_dc_code_twice_fails():
    with pytest.raises(InputError, match="code 16 appears twice at DC"):
        held.held_error([16], [640e-9], [16, 16], [640e-9, 641e-9], LSB)


def test_code_out_of_range_fails():
    with pytest.raises(InputError, match="not an integer from 0 to 255"):
        held.held_error([0, 256], [0.0, 1e-5], [0, 256], [0.0, 1e-5], LSB)


def test_cli(cli, case):
    figures = cli("held", case("held_worst_late.txt"), case("held_dc.txt"), "--lsb", "40e-9").figures
    assert figures == {"held_error_lsb": pytest.approx(0.62, abs=1e-5), "worst_code": 240}
    assert list(figures) == ["held_error_lsb", "worst_code"]


def test_cli_on_disagreeing_codes_fails(cli, case):
    message = cli("held", case("held_codes_differ.txt"), case("held_dc.txt"), "--lsb", "40e-9").error()
    assert "row 5: code 129 has no DC value" in message


def test_command_early_worst(command, case):
    figures = command("held", case("held_worst_early.txt"), case("held_dc.txt"), "--lsb", "40e-9").figures
    assert figures == {"held_error_lsb": pytest.approx(0.62, abs=1e-5), "worst_code": 255}


@pytest.mark.parametrize("name, message", [
    ("held_short.txt", "code 1 at DC is never held"),
    ("table_truncated.txt", "line 5: short row"),
    ("table_ngspice.txt", "no column code"),
    ("absent.txt", "No such file"),
])
def test_command_on_bad_input_fails(command, case, tmp_path, name, message):
    path = tmp_path / name if name == "absent.txt" else case(name)
    assert message in command("held", path, case("held_dc.txt"), "--lsb", "40e-9").error()


@pytest.mark.parametrize("lsb, message", [([], "--lsb"), (["--lsb", "-40e-9"], "not positive: '-40e-9'")])
def test_command_without_a_good_lsb_fails(command, case, lsb, message):
    assert message in command("held", case("held_worst_late.txt"), case("held_dc.txt"), *lsb).error()
