import math

import numpy as np
import pytest

from stovik import settling
from stovik.cli import InputError

LSB = 40e-9
FULL_SCALE = 255 * LSB
EDGES = (100e-9, 1100e-9)
DELAY = 5e-9
TIME = np.linspace(0, 2100e-9, 21001)


def steps(rise_tau, fall_tau, time=TIME):
    """0 to full scale at the first edge, back to 0 at the second, each a single pole after a fixed delay."""
    current = np.zeros_like(time)
    for edge, start, target, tau in ((EDGES[0], 0.0, FULL_SCALE, rise_tau), (EDGES[1], FULL_SCALE, 0.0, fall_tau)):
        after = time > edge + DELAY
        current[after] = target + (start - target) * np.exp(-(time[after] - edge - DELAY) / tau)
    return current


def expected(tau, band=0.5):
    return DELAY + tau * math.log(255 / band)


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 15e-9), (15e-9, 10e-9)])
def test_single_pole_settles_in_tau_ln_step_over_band(rise_tau, fall_tau):
    times = settling.settle_times(TIME, steps(rise_tau, fall_tau), EDGES, LSB)
    assert times[0] == pytest.approx(expected(rise_tau), abs=1e-12)
    assert times[1] == pytest.approx(expected(fall_tau), abs=1e-12)


def test_band_of_one_lsb():
    times = settling.settle_times(TIME, steps(10e-9, 15e-9), EDGES, LSB, band=1.0)
    assert times == pytest.approx([expected(10e-9, 1.0), expected(15e-9, 1.0)], abs=1e-12)


def test_given_finals_replace_the_tail_mean():
    # Finals 0.25 LSB beyond the true ones leave 0.25 LSB of band on the approaching side
    finals = [FULL_SCALE + 0.25 * LSB, -0.25 * LSB]
    times = settling.settle_times(TIME, steps(10e-9, 15e-9), EDGES, LSB, finals=finals)
    assert times == pytest.approx([DELAY + 10e-9 * math.log(1020), DELAY + 15e-9 * math.log(1020)], abs=1e-12)


# STEPS THAT RETURN TO THE BAND
# Each case below has its last exit well after its first entry, so a search that stops at the first
# entry into the band fails it.
def overshoot(points, edge=EDGES[0]):
    """Straight segments after the first edge: (ns after the edge, LSB above full scale)."""
    times = [0.0, edge] + [edge + at * 1e-9 for at, _ in points]
    values = [0.0, 0.0] + [FULL_SCALE + above * LSB for _, above in points]
    return np.interp(TIME, times, values)


def test_overshoot_that_leaves_the_band_again():
    # Full scale at 10 ns, 2 LSB over at 20 ns, back by 40 ns: enters at 9.98 ns, last leaves at 35 ns
    current = overshoot([(10, 0.0), (20, 2.0), (40, 0.0)])
    times = settling.settle_times(TIME, current, EDGES[:1], LSB)
    assert times[0] == pytest.approx(35e-9, abs=1e-12)


def test_ring_back_below_the_band():
    # Enters at 9.9 ns, 1 LSB over at 15 ns, 1 LSB under at 25 ns, back at 35 ns: last leaves at 30 ns
    current = overshoot([(10, 0.0), (15, 1.0), (25, -1.0), (35, 0.0)])
    times = settling.settle_times(TIME, current, EDGES[:1], LSB)
    assert times[0] == pytest.approx(30e-9, abs=1e-12)


def test_underdamped_step_settles_at_its_last_exit():
    # 1 - exp(-t/tau) cos(w t): the last exit is found on the analytic error, apart from the search
    tau, omega = 8e-9, 2 * math.pi / 12e-9
    after = np.clip(TIME - EDGES[0], 0, None)
    current = FULL_SCALE * (1 - np.exp(-after / tau) * np.cos(omega * after))
    dense = np.arange(0, 200e-9, 1e-12)
    outside = np.flatnonzero(np.abs(np.exp(-dense / tau) * np.cos(omega * dense)) * FULL_SCALE > 0.5 * LSB)
    last_exit = dense[outside[-1]]
    first_entry = dense[np.flatnonzero(FULL_SCALE * (1 - np.exp(-dense / tau) * np.cos(omega * dense))
                                       > FULL_SCALE - 0.5 * LSB)[0]]
    assert last_exit - first_entry > 20e-9
    times = settling.settle_times(TIME, current, EDGES[:1], LSB)
    assert times[0] == pytest.approx(last_exit, abs=0.05e-9)


def test_given_final_that_differs_from_the_tail_mean():
    # 0.8 LSB over at 20 ns, then down to 0.2 LSB over by 40 ns. Against a final 0.1 LSB under full
    # scale the band's top is 0.4 LSB over, left at 33.3 ns; the tail mean would put it at 0.7, left at 23.3 ns.
    current = overshoot([(20, 0.8), (40, 0.2)])
    given = settling.settle_times(TIME, current, EDGES[:1], LSB, finals=[FULL_SCALE - 0.1 * LSB])
    assert given[0] == pytest.approx(20e-9 + 20e-9 * 0.4 / 0.6, abs=1e-12)
    tail = settling.settle_times(TIME, current, EDGES[:1], LSB)
    assert tail[0] == pytest.approx(20e-9 + 20e-9 * 0.1 / 0.6, abs=1e-12)


def test_uneven_steps_as_a_simulator_writes_them():
    fine = np.concatenate([np.arange(edge, edge + 200e-9, 0.05e-9) for edge in EDGES])
    coarse = np.arange(0, 2100e-9 + 1e-12, 10e-9)
    time = np.unique(np.round(np.concatenate([fine, coarse]), 15))
    times = settling.settle_times(time, steps(10e-9, 15e-9, time), EDGES, LSB)
    assert times == pytest.approx([expected(10e-9), expected(15e-9)], abs=2e-12)


def test_still_moving_at_the_end_of_the_window_fails():
    with pytest.raises(InputError, match="edge 2 at 1100 ns: still outside the band"):
        settling.settle_times(TIME, steps(10e-9, 300e-9), EDGES, LSB)


def test_edge_with_no_step_fails():
    current = steps(10e-9, 15e-9)
    with pytest.raises(InputError, match="edge 2 at 600 ns: the output never leaves the band"):
        settling.settle_times(TIME, current, (EDGES[0], 600e-9, EDGES[1]), LSB)


@pytest.mark.parametrize("edges, lsb, message", [
    ((1100e-9, 100e-9), LSB, "not in increasing order"),
    ((100e-9, 2100e-9), LSB, "outside the record"),
    ((), LSB, "no edge times"),
    (EDGES, -LSB, "not positive"),
])
def test_bad_arguments_fail(edges, lsb, message):
    with pytest.raises(InputError, match=message):
        settling.settle_times(TIME, steps(10e-9, 15e-9), edges, lsb)


def test_too_few_points_fail(case):
    path = case("settle_sparse.txt")
    with pytest.raises(InputError, match="edge 1 at 10 ns: fewer than 20 points in its window"):
        settling.main([str(path), "--edges", "10e-9,60e-9", "--lsb", "40e-9"])


@pytest.mark.parametrize("rise_tau, fall_tau", [(10e-9, 15e-9), (15e-9, 10e-9)])
def test_command_reports_the_slower_edge(command, write_table, rise_tau, fall_tau):
    path = write_table("settle.txt", time=TIME, iout=steps(rise_tau, fall_tau))
    figures = command("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9").figures
    assert figures["settle_edge1_ns"] == pytest.approx(expected(rise_tau) * 1e9, abs=1e-3)
    assert figures["settle_edge2_ns"] == pytest.approx(expected(fall_tau) * 1e9, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(expected(15e-9) * 1e9, abs=1e-3)


def test_cli_prints_every_edge(cli, write_table):
    path = write_table("settle.txt", time=TIME, iout=steps(10e-9, 15e-9))
    figures = cli("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9", "--band", "0.5").figures
    assert figures == {
        "settle_ns": pytest.approx(expected(15e-9) * 1e9, abs=1e-3),
        "settle_edge1_ns": pytest.approx(expected(10e-9) * 1e9, abs=1e-3),
        "settle_edge2_ns": pytest.approx(expected(15e-9) * 1e9, abs=1e-3),
    }
    assert list(figures) == ["settle_ns", "settle_edge1_ns", "settle_edge2_ns"]


def test_command_takes_finals(command, write_table):
    path = write_table("settle.txt", time=TIME, iout=steps(10e-9, 15e-9))
    finals = f"{FULL_SCALE + 0.25 * LSB!r},{-0.25 * LSB!r}"
    figures = command("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9", "--finals", finals).figures
    assert figures["settle_edge1_ns"] == pytest.approx((DELAY + 10e-9 * math.log(1020)) * 1e9, abs=1e-3)
    assert figures["settle_edge2_ns"] == pytest.approx((DELAY + 15e-9 * math.log(1020)) * 1e9, abs=1e-3)


def test_command_takes_finals_from_dc_by_code(command, write_table):
    # DC lists code 0 first and full scale 0.25 LSB high; finals go to the edges by code
    path = write_table("settle.txt", time=TIME, iout=steps(10e-9, 15e-9))
    dc = write_table("dc.txt", code=[0, 255], iout=[-0.25 * LSB, FULL_SCALE + 0.25 * LSB])
    figures = command("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9",
                      "--dc", dc, "--codes", "255,0").figures
    assert figures["settle_edge1_ns"] == pytest.approx((DELAY + 10e-9 * math.log(1020)) * 1e9, abs=1e-3)
    assert figures["settle_edge2_ns"] == pytest.approx((DELAY + 15e-9 * math.log(1020)) * 1e9, abs=1e-3)


def test_swapped_dc_codes_change_the_answer(command, write_table):
    path = write_table("settle.txt", time=TIME, iout=steps(10e-9, 15e-9))
    dc = write_table("dc.txt", code=[0, 255], iout=[0.0, FULL_SCALE])
    error = command("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9", "--dc", dc, "--codes", "0,255").error()
    assert "edge 1 at 100 ns" in error


@pytest.mark.parametrize("codes, extra, message", [
    ("255,7", [], "code 7 appears 0 times, once needed"),
    ("255,0", ["--finals", "1e-5,0"], "give finals either by --finals or by --dc"),
    (None, [], "--dc and --codes go together"),
])
def test_bad_dc_finals_fail(command, write_table, codes, extra, message):
    path = write_table("settle.txt", time=TIME, iout=steps(10e-9, 15e-9))
    dc = write_table("dc.txt", code=[0, 255], iout=[0.0, FULL_SCALE])
    arguments = ["--dc", dc] + (["--codes", codes] if codes else []) + extra
    assert message in command("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9", *arguments).error()


def test_cli_prints_nothing_for_an_unsettled_record(cli, write_table):
    path = write_table("settle.txt", time=TIME, iout=steps(10e-9, 300e-9))
    assert "not settled" in cli("settling", path, "--edges", "100e-9,1100e-9", "--lsb", "40e-9").error()


@pytest.mark.parametrize("arguments, message", [
    (["table_scale_twice.txt", "--edges", "0", "--lsb", "40e-9"], "no column time"),
    (["table_garbled.txt", "--edges", "0", "--lsb", "40e-9"], "is not a number"),
    (["settle_sparse.txt", "--edges", "10e-9,60e-9", "--lsb", "forty"], "not a number: 'forty'"),
    (["settle_sparse.txt", "--edges", "10e-9,,60e-9", "--lsb", "40e-9"], "empty entry"),
    (["settle_sparse.txt", "--lsb", "40e-9"], "--edges"),
    (["settle_sparse.txt", "--edges", "10e-9,60e-9", "--lsb", "40e-9", "--finals", "1e-5"], "1 finals for 2 edges"),
])
def test_command_on_bad_input_fails(command, case, arguments, message):
    arguments = [case(arguments[0]), *arguments[1:]]
    assert message in command("settling", *arguments).error()
