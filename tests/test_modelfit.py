import numpy as np
import pytest

from stovik import modelfit
from stovik.cli import InputError

ZERO = 2e-11
FULL = 10.2e-6
RISE_NS, FALL_NS = 60.0, 460.0


def columns(grid, delay, tau_out, tau_cell):
    """The fit's step response for one lag, unweighted: lag share, charge on, charge off."""
    since = np.clip(grid - delay, 0, None)
    after = (grid >= delay).astype(float)
    pole = np.exp(-since / tau_out)
    if abs(tau_cell - tau_out) < 1e-6 * tau_out:
        lag = -after * since / tau_out * pole
    else:
        lag = -after * tau_cell * (np.exp(-since / tau_cell) - pole) / (tau_cell - tau_out)
    kick = -after * pole / tau_out
    base = after * (1 - pole)
    zero = np.zeros_like(grid)
    rising = np.column_stack([lag, kick, zero])
    falling = np.column_stack([zero, zero, kick])
    return np.vstack([rising, falling]), np.concatenate([base, base])


def step(delay=2.5, tau_out=11.8, tau_cell=9.0, fraction=0.2, on_kick=2.6, off_kick=4.1):
    """A record of both edges drawn from the fit's own model, on an uneven time grid."""
    times = np.unique(np.round(np.concatenate([np.arange(0, 900, 0.7), RISE_NS + np.arange(0, 10, 0.05),
                                               FALL_NS + np.arange(0, 10, 0.05)]), 3))
    share = np.zeros_like(times)
    for edge, rising in ((RISE_NS, True), (FALL_NS, False)):
        since = times - edge
        matrix, base = columns(since, delay, tau_out, tau_cell)
        rows = slice(0, len(times)) if rising else slice(len(times), None)
        value = matrix[rows] @ np.array([fraction, on_kick, off_kick]) + base[rows]
        mask = (since >= 0) & ((times < FALL_NS) if rising else True)
        share[mask] = value[mask] if rising else 1 - value[mask]
    return times, ZERO + (FULL - ZERO) * share


def fit(**shape):
    times, current = step(**shape)
    return modelfit.fit_timing(times, current, RISE_NS, FALL_NS, 400.0, ZERO, FULL)


# KNOWN ANSWERS
def test_fit_recovers_the_step_it_was_drawn_from():
    timing = fit()
    assert timing.delay_ns == pytest.approx(2.5, abs=0.1)
    assert timing.tau_out_ns == pytest.approx(11.8, rel=0.01)
    assert timing.tau_cell_ns == pytest.approx(9.0, rel=0.05)
    assert timing.cell_fraction == pytest.approx(0.2, abs=0.01)
    assert timing.on_kick == pytest.approx(2.6, rel=0.02)
    assert timing.off_kick == pytest.approx(4.1, rel=0.02)
    assert timing.rms < 1e-4


def test_slower_pole_is_found_slower():
    assert fit(tau_out=23.6).tau_out_ns == pytest.approx(23.6, rel=0.01)


@pytest.mark.parametrize("on_kick, off_kick", [(1.5, 5.0), (5.0, 1.5)])
def test_charges_land_on_their_own_edge(on_kick, off_kick):
    timing = fit(on_kick=on_kick, off_kick=off_kick)
    assert timing.on_kick == pytest.approx(on_kick, rel=0.04)
    assert timing.off_kick == pytest.approx(off_kick, rel=0.04)


def test_no_lag_gives_no_fraction():
    assert abs(fit(fraction=0.0).cell_fraction) < 0.01


def test_parameter_file_names_and_units():
    cells = {"low": np.arange(1, 20) * 1e-8, "high": np.arange(1, 20) * 4e-8}
    timing = modelfit.Timing(2.0, 12.0, 9.0, 0.2, 2.55, 5.1, 0.0)
    text, pin = modelfit.parameters(cells, np.array([1e-11, 2e-11]), timing, FULL, ZERO, 5e3, 2e-12, 1.5e-4)
    values = dict((name, float(value)) for name, value in (line.split() for line in text.splitlines()))
    assert pin == pytest.approx(0.4e-12, rel=1e-9)
    assert values["unary_low_0"] == pytest.approx(1e-8) and values["unary_high_14"] == pytest.approx(60e-8)
    assert values["binary_low_0"] == pytest.approx(16e-8) and values["binary_high_3"] == pytest.approx(76e-8)
    assert values["offset_low"] == pytest.approx(1e-11) and values["offset_high"] == pytest.approx(2e-11)
    assert values["clock_to_output"] == pytest.approx(2e-9)
    assert values["cell_node_tau"] == pytest.approx(9e-9)
    # 2.55 ns of full-scale current spread over 255 units
    assert values["on_charge"] == pytest.approx(2.55e-9 * (FULL - ZERO) / 255, rel=1e-9)
    assert values["off_charge"] == pytest.approx(2 * values["on_charge"], rel=1e-9)
    assert values["wake_time"] == pytest.approx(1.5e-4)
    assert len(values) == 49


# BAD INPUT
def test_edges_in_the_wrong_order_fail():
    times, current = step()
    with pytest.raises(InputError, match="must come before"):
        modelfit.fit_timing(times, current, FALL_NS, RISE_NS, 400.0, ZERO, FULL)


def test_short_record_fails():
    times, current = step()
    keep = times < 700
    with pytest.raises(InputError, match="the fit needs 60 to 860 ns"):
        modelfit.fit_timing(times[keep], current[keep], RISE_NS, FALL_NS, 400.0, ZERO, FULL)


def test_finals_upside_down_fail():
    times, current = step()
    with pytest.raises(InputError, match="is not above code 0"):
        modelfit.fit_timing(times, current, RISE_NS, FALL_NS, 400.0, FULL, ZERO)


def test_pole_below_the_load_fails():
    timing = modelfit.Timing(2.0, 9.0, 9.0, 0.2, 2.5, 4.0, 0.0)
    cells = {"low": np.ones(19) * 1e-8, "high": np.ones(19) * 4e-8}
    with pytest.raises(InputError, match="leaves no pin capacitance"):
        modelfit.parameters(cells, np.zeros(2), timing, FULL, ZERO, 5e3, 2e-12, 1.5e-4)


@pytest.mark.parametrize("name, message", [
    ("modelfit_cells_short.txt", "cells must be listed 0 to 18 in order"),
    ("modelfit_cells_negative.txt", "a high-range cell current is not positive"),
    ("modelfit_cells_garbled.txt", "line 5: '6.4OO0000000e-07' is not a number"),
])
def test_bad_cell_tables_fail(case, name, message):
    with pytest.raises(InputError, match=message):
        modelfit.read_cells(case(name))


def test_finals_without_full_scale_fail(case):
    with pytest.raises(InputError, match="codes 0 and 255 needed"):
        modelfit.read_finals(case("modelfit_finals_no_255.txt"))


def test_cli_writes_the_file(command, case, tmp_path, write_table):
    times, current = step()
    record = write_table("iout.txt", time=1e-9 * times, iout=current)
    out = tmp_path / "stovik_model.params"
    figures = command("modelfit", "--cells", case("modelfit_cells.txt"), "--offsets", case("modelfit_offsets.txt"),
                      "--finals", case("modelfit_finals.txt"), "--step", record, "--edges", "60e-9,460e-9",
                      "--load-resistance", "5e3", "--load-capacitance", "2e-12", "--wake-time", "1.5e-4", "--out", out).figures
    assert figures["clock_to_output_ns"] == pytest.approx(2.5, abs=0.1)
    assert figures["pin_capacitance_ff"] == pytest.approx(360, abs=5)
    assert out.read_text().count("\n") == 49


def test_cli_zero_wake_time_fails(command, case, tmp_path, write_table):
    times, current = step()
    record = write_table("iout.txt", time=1e-9 * times, iout=current)
    error = command("modelfit", "--cells", case("modelfit_cells.txt"), "--offsets", case("modelfit_offsets.txt"),
                    "--finals", case("modelfit_finals.txt"), "--step", record, "--edges", "60e-9,460e-9",
                    "--load-resistance", "5e3", "--load-capacitance", "2e-12", "--wake-time", "0",
                    "--out", tmp_path / "p.txt").error()
    assert "--wake-time" in error


def test_cli_missing_step_fails(command, case, tmp_path):
    error = command("modelfit", "--cells", case("modelfit_cells.txt"), "--offsets", case("modelfit_offsets.txt"),
                    "--finals", case("modelfit_finals.txt"), "--step", tmp_path / "absent.txt", "--edges",
                    "60e-9,460e-9", "--load-resistance", "5e3", "--load-capacitance", "2e-12", "--wake-time", "1.5e-4",
                    "--out", tmp_path / "p.txt").error()
    assert "absent.txt: No such file or directory" in error
