import numpy as np
import pytest

from stovik import tailstep
from stovik.cli import InputError

LSB = 40e-9
FULL_SCALE = 255 * LSB
EDGE = 10e-6
WINDOW = 100e-6
# The wake deck's record: 0.5 us steps to 150 us, then 1 us steps to 410 us
TIME = np.concatenate([np.arange(0, 150e-6, 0.5e-6), np.arange(150e-6, 410.5e-6, 1e-6)])


def wake(*bumps):
    """0 before the edge, full scale after it, with (time, LSB) added at single points."""
    current = np.where(TIME > EDGE, FULL_SCALE, 0.0)
    for at, height in bumps:
        current[np.argmin(np.abs(TIME - at))] += height * LSB
    return current


def test_point_to_point_ringing_reads_twice_its_amplitude():
    # The trapezoidal residue: +-0.3 LSB about full scale at alternate points
    current = np.where(TIME > EDGE, FULL_SCALE, 0.0)
    current[TIME > 150e-6] += 0.3 * LSB * (-1.0) ** np.arange(np.count_nonzero(TIME > 150e-6))
    assert tailstep.tail_step(TIME, current, WINDOW, LSB) == pytest.approx(0.6, rel=1e-6)


def test_settled_output_reads_zero():
    assert tailstep.tail_step(TIME, wake(), WINDOW, LSB) == 0.0


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_worst_of_two_bumps_in_either_order(first, second):
    # A bump of h LSB at a single point gives two steps of h
    current = wake((330e-6, first), (390e-6, -second))
    assert tailstep.tail_step(TIME, current, WINDOW, LSB) == pytest.approx(max(first, second), rel=1e-6)


def test_lsb_scales_the_figure():
    current = wake((330e-6, 0.2))
    assert tailstep.tail_step(TIME, current, WINDOW, 2 * LSB) == pytest.approx(0.1, rel=1e-6)


def test_steps_before_the_window_are_not_counted():
    # The full-scale edge and a bump at 300 us, 10 us before the window opens
    current = wake((300e-6, 3.0), (350e-6, 0.1))
    assert tailstep.tail_step(TIME, current, WINDOW, LSB) == pytest.approx(0.1, rel=1e-6)
    assert tailstep.tail_step(TIME, current, 400e-6, LSB) == pytest.approx(255.0, rel=1e-6)


@pytest.mark.parametrize("time, current, window, message", [
    (TIME, wake()[:-1], WINDOW, "differ in length"),
    (TIME[::-1], wake(), WINDOW, "does not run forward"),
    (TIME, np.where(TIME > 400e-6, np.nan, 0.0), WINDOW, "non-finite"),
    (TIME, wake(), 410e-6, "not shorter than the record"),
    (TIME, wake(), 5e-6, "fewer than 10 points"),
    (TIME, wake(), 0.0, "not positive"),
])
def test_bad_records_fail(time, current, window, message):
    with pytest.raises(InputError, match=message):
        tailstep.tail_step(time, current, window, LSB)


def test_cli_prints_the_figure(cli, write_table):
    path = write_table("wake.txt", time=TIME, iout=wake((380e-6, -0.25)))
    figures = cli("tailstep", path, "--window", "100e-6", "--lsb", "40e-9").figures
    assert figures == {"tail_step_lsb": pytest.approx(0.25, rel=1e-4)}


@pytest.mark.parametrize("arguments, message", [
    (["table_garbled.txt", "--window", "1e-9", "--lsb", "40e-9"], "is not a number"),
    (["table_empty.txt", "--window", "1e-9", "--lsb", "40e-9"], "empty table"),
    (["missing_table.txt", "--window", "1e-9", "--lsb", "40e-9"], "No such file"),
    (["settle_sparse.txt", "--lsb", "40e-9"], "--window"),
])
def test_command_on_bad_input_fails(command, arguments, message):
    from conftest import CASES
    arguments = [CASES / arguments[0], *arguments[1:]]
    assert message in command("tailstep", *arguments).error()


def test_missing_column_fails(command, write_table):
    path = write_table("wake.txt", time=TIME, current=wake())
    assert "no column iout" in command("tailstep", path, "--window", "100e-6", "--lsb", "40e-9").error()
