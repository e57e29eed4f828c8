import numpy as np
import pytest

from stovik import peak
from stovik.cli import InputError

LSB = 40e-9
FULL_SCALE = 255 * LSB
EDGES = (10e-6, 160e-6)
TIME = np.linspace(0, 310e-6, 31001)


def bumps(first, second, time=TIME):
    """Full scale with a decaying bump after each edge: first LSB up, then second LSB down."""
    current = np.full_like(time, FULL_SCALE)
    for edge, height in zip(EDGES, (first, -second)):
        after = time >= edge
        current[after] += height * LSB * np.exp(-(time[after] - edge) / 5e-6)
    return current


@pytest.mark.parametrize("first, second", [(3.0, 1.5), (1.5, 3.0)])
def test_each_edge_gives_its_own_peak(first, second):
    found = peak.peaks(TIME, bumps(first, second), EDGES, [FULL_SCALE, FULL_SCALE], LSB)
    assert found == pytest.approx([first, second], rel=1e-9)


def test_peak_is_taken_against_the_given_final():
    # A final 1 LSB below full scale adds 1 LSB to the upward bump and takes 1 LSB from the downward one
    found = peak.peaks(TIME, bumps(3.0, 0.5), EDGES, [FULL_SCALE - LSB, FULL_SCALE - LSB], LSB)
    assert found == pytest.approx([4.0, 1.0], rel=1e-9)


def test_a_bump_before_the_first_edge_is_not_counted():
    current = bumps(2.0, 1.0)
    current[(TIME > 2e-6) & (TIME < 3e-6)] += 10 * LSB
    assert peak.peaks(TIME, current, EDGES, [FULL_SCALE, FULL_SCALE], LSB) == pytest.approx([2.0, 1.0], rel=1e-9)


def test_cli_prints_the_worst_and_each_edge(cli, write_table):
    path = write_table("step.txt", time=TIME, iout=bumps(1.5, 3.0))
    finals = f"{FULL_SCALE!r},{FULL_SCALE!r}"
    figures = cli("peak", path, "--edges", "10e-6,160e-6", "--finals", finals, "--lsb", "40e-9").figures
    assert figures == {
        "peak_lsb": pytest.approx(3.0, rel=1e-5),
        "peak_edge1_lsb": pytest.approx(1.5, rel=1e-5),
        "peak_edge2_lsb": pytest.approx(3.0, rel=1e-5),
    }


@pytest.mark.parametrize("edges, finals, message", [
    ((160e-6, 10e-6), [FULL_SCALE, FULL_SCALE], "not in increasing order"),
    ((10e-6, 400e-6), [FULL_SCALE, FULL_SCALE], "outside the record"),
    (EDGES, [FULL_SCALE], "1 finals for 2 edges"),
    (EDGES, [FULL_SCALE, np.nan], "not finite"),
])
def test_bad_edges_or_finals_fail(edges, finals, message):
    with pytest.raises(InputError, match=message):
        peak.peaks(TIME, bumps(1.0, 1.0), edges, finals, LSB)


@pytest.mark.parametrize("arguments, message", [
    (["table_garbled.txt", "--edges", "0", "--finals", "1e-5", "--lsb", "40e-9"], "is not a number"),
    (["table_empty.txt", "--edges", "0", "--finals", "1e-5", "--lsb", "40e-9"], "empty table"),
    (["settle_sparse.txt", "--edges", "10e-9,60e-9", "--lsb", "40e-9"], "--finals"),
    (["missing_table.txt", "--edges", "0", "--finals", "1e-5", "--lsb", "40e-9"], "No such file"),
])
def test_command_on_bad_input_fails(command, arguments, message):
    from conftest import CASES
    arguments = [CASES / arguments[0], *arguments[1:]]
    assert message in command("peak", *arguments).error()
