import sys
from typing import NamedTuple

import numpy as np

from stovik import linearity, wrdata
from stovik.cli import InputError, Parser, numbers, positive, run

CELLS = linearity.CELLS
UNITS = linearity.CODES - 1
# Fine where the gate charge jumps, coarse in the tail, each point weighted by its own span of time
FINE_NS, FINE_SPAN_NS, COARSE_NS = 0.1, 20.0, 0.5

# SEARCH
# The pole, the cell-node lag and the delay are searched on a grid, coarse, then three times finer
# around the best. The three amplitudes (lag share, charge on, charge off) are linear and solved exactly.
DELAYS_NS = np.arange(0.0, 10.01, 0.25)
POLES_NS = np.arange(2.0, 40.01, 1.0)
LAGS_NS = np.geomspace(0.5, 200.0, 31)
REFINE = 3
SUBSTEPS = 11


class Timing(NamedTuple):
    delay_ns: float
    tau_out_ns: float
    tau_cell_ns: float
    cell_fraction: float
    on_kick: float   # charge into the pin at a full-scale rise, in ns of full-scale current
    off_kick: float  # charge out of the pin at a full-scale fall, same unit
    rms: float       # residual, share of full scale


class Weighted(NamedTuple):
    times: np.ndarray
    weight: np.ndarray


# STEP RESPONSE
# s is the output's share of the step, up for the rising edge and 1 - output for the falling one,
# from the clock edge: a pole at tau_out after the delay, the rising edge lagged by the cell nodes,
# and each edge's gate charge as a jump of -charge/tau_out that decays with the pole. All lags of
# one delay and pole are solved at once, each point weighted: the rising edge's lag column is the
# only one that moves.
def fit_lags(grid, measured, delay, tau_out, lags):
    times, weight = grid
    since = np.clip(times - delay, 0, None)
    after = (times >= delay) * weight
    pole = np.exp(-since / tau_out)
    kick = -after * pole / tau_out
    base = after * (1 - pole)
    points = len(times)
    near = np.abs(lags - tau_out) < 1e-6 * tau_out
    safe = np.where(near, tau_out * (1 + 1e-3), lags)[:, None]
    lag = -after * safe * (np.exp(-since / safe) - pole) / (safe - tau_out)
    lag[near] = -after * since / tau_out * pole

    rising = measured[:points] * weight - base
    falling = measured[points:] * weight - base
    gram = np.empty((len(lags), 3, 3))
    gram[:, 0, 0] = np.sum(lag * lag, axis=1)
    gram[:, 0, 1] = gram[:, 1, 0] = lag @ kick
    gram[:, 0, 2] = gram[:, 2, 0] = 0
    gram[:, 1, 1] = gram[:, 2, 2] = kick @ kick
    gram[:, 1, 2] = gram[:, 2, 1] = 0
    moment = np.column_stack([lag @ rising, np.full(len(lags), kick @ rising), np.full(len(lags), kick @ falling)])
    amplitudes = np.zeros((len(lags), 3))
    solvable = np.linalg.cond(gram) < 1e12
    amplitudes[solvable] = np.linalg.solve(gram[solvable], moment[solvable][..., None])[..., 0]
    residual_rising = rising - amplitudes[:, :1] * lag - amplitudes[:, 1:2] * kick
    residual_falling = falling - amplitudes[:, 2:3] * kick
    square = np.sum(residual_rising ** 2, axis=1) + np.sum(residual_falling ** 2, axis=1)
    rms = np.where(solvable, np.sqrt(square / (2 * np.sum(weight ** 2))), np.inf)
    return rms, amplitudes


def search(grid, measured, delays, poles, lags):
    best = None
    for delay in delays:
        for tau_out in poles:
            rms, amplitudes = fit_lags(grid, measured, delay, tau_out, lags)
            index = int(np.argmin(rms))
            if best is None or rms[index] < best[0]:
                best = (float(rms[index]), delay, tau_out, lags[index], amplitudes[index])
    return best


def around(values, best, positive_only=True):
    index = int(np.argmin(np.abs(values - best)))
    low = values[max(index - 1, 0)]
    high = values[min(index + 1, len(values) - 1)]
    finer = np.linspace(low, high, SUBSTEPS)
    return finer[finer > 0] if positive_only else finer


def fit_timing(times_ns, current, rise_ns, fall_ns, window_ns, zero, full):
    if not full - zero > 0:
        raise InputError(f"full scale {full:g} A is not above code 0 at {zero:g} A")
    if not rise_ns < fall_ns:
        raise InputError(f"the rising edge at {rise_ns:g} ns must come before the falling one at {fall_ns:g} ns")
    if fall_ns - rise_ns < window_ns:
        raise InputError(f"the edges are {fall_ns - rise_ns:g} ns apart, under the {window_ns:g} ns window")
    if times_ns[0] > rise_ns or times_ns[-1] < fall_ns + window_ns:
        raise InputError(f"the record covers {times_ns[0]:g} to {times_ns[-1]:g} ns, "
                         f"the fit needs {rise_ns:g} to {fall_ns + window_ns:g} ns")
    if np.any(np.diff(times_ns) <= 0):
        raise InputError("time does not rise through the record")

    grid = np.concatenate([np.arange(0, FINE_SPAN_NS, FINE_NS), np.arange(FINE_SPAN_NS, window_ns, COARSE_NS)])
    weight = np.sqrt(np.gradient(grid))
    rising = (np.interp(rise_ns + grid, times_ns, current) - zero) / (full - zero)
    falling = 1 - (np.interp(fall_ns + grid, times_ns, current) - zero) / (full - zero)
    measured = np.concatenate([rising, falling])
    grid = Weighted(grid, weight)

    delays, poles, lags = DELAYS_NS, POLES_NS, LAGS_NS
    best = search(grid, measured, delays, poles, lags)
    for _ in range(REFINE):
        _, delay, tau_out, tau_cell, _ = best
        delays = around(delays, delay, positive_only=False)
        poles, lags = around(poles, tau_out), around(lags, tau_cell)
        best = search(grid, measured, delays, poles, lags)
    rms, delay, tau_out, tau_cell, (fraction, on_kick, off_kick) = best
    return Timing(float(delay), float(tau_out), float(tau_cell), float(fraction), float(on_kick), float(off_kick), rms)


# CELL CURRENTS
def read_cells(path):
    table = wrdata.read(path)
    index = wrdata.column(table, "cell", path)
    if len(index) != CELLS or np.any(np.abs(index - np.arange(CELLS)) > 1e-9):
        raise InputError(f"{path}: cells must be listed 0 to {CELLS - 1} in order")
    cells = {name: wrdata.column(table, name, path) for name in ("low", "high")}
    for name, values in cells.items():
        if np.any(values <= 0):
            raise InputError(f"{path}: a {name}-range cell current is not positive")
    return cells


def read_pair(path, scale, value):
    table = wrdata.read(path)
    keys = wrdata.column(table, scale, path)
    values = wrdata.column(table, value, path)
    return keys, values


def read_offsets(path):
    keys, values = read_pair(path, "range", "offsets")
    if len(values) != 2 or np.any(np.abs(keys - np.arange(2)) > 1e-9):
        raise InputError(f"{path}: two offsets needed, the low range's then the high range's")
    return values


def read_finals(path):
    codes, values = read_pair(path, "code", "iout")
    if len(values) != 2 or np.any(np.abs(codes - np.array([0, 255])) > 1e-9):
        raise InputError(f"{path}: codes 0 and 255 needed, in that order")
    return values


def read_step(path):
    table = wrdata.read(path)
    return 1e9 * wrdata.column(table, "time", path), wrdata.column(table, "iout", path)


# PARAMETER FILE
def cell_names(range_name):
    """The file's names of one range's cells, in the order of the cells table: unary, then binary."""
    return ([f"unary_{range_name}_{cell}" for cell in range(linearity.UNARY_CELLS)]
            + [f"binary_{range_name}_{cell}" for cell in range(linearity.BINARY_CELLS)])


def parameters(cells, offsets, timing, full, zero, load_resistance, load_capacitance, wake_time):
    pin_capacitance = 1e-9 * timing.tau_out_ns / load_resistance - load_capacitance
    if pin_capacitance <= 0:
        raise InputError(f"the output pole of {timing.tau_out_ns:g} ns leaves no pin capacitance "
                         f"beside {load_capacitance:g} F through {load_resistance:g} ohm")
    charge_per_ns = 1e-9 * (full - zero) / UNITS
    lines = [pair for name in ("low", "high") for pair in zip(cell_names(name), cells[name])]
    lines += [
        ("offset_low", offsets[0]),
        ("offset_high", offsets[1]),
        ("clock_to_output", 1e-9 * timing.delay_ns),
        ("load_resistance", load_resistance),
        ("load_capacitance", load_capacitance),
        ("pin_capacitance", pin_capacitance),
        ("cell_node_fraction", timing.cell_fraction),
        ("cell_node_tau", 1e-9 * timing.tau_cell_ns),
        ("on_charge", timing.on_kick * charge_per_ns),
        ("off_charge", timing.off_kick * charge_per_ns),
        ("wake_time", wake_time),
    ]
    return "".join(f"{name} {value:.10e}\n" for name, value in lines), pin_capacitance


def main(argv):
    parser = Parser(prog="python3 -m stovik.modelfit",
                    description="Parameters of stovik_model from the cell currents and one step transient.")
    parser.add_argument("--cells", required=True, help="wrdata table: cell, low, high (A)")
    parser.add_argument("--offsets", required=True, help="wrdata table: range, offsets (A), low range then high")
    parser.add_argument("--finals", required=True, help="wrdata table: code, iout (A) at codes 0 and 255")
    parser.add_argument("--step", required=True, help="wrdata table: time (s), iout (A) of the step transient")
    parser.add_argument("--edges", type=numbers, required=True, metavar="RISE,FALL", help="clock edges of the steps (s)")
    parser.add_argument("--window", type=positive, default=400e-9, metavar="S", help="record fitted after each edge")
    parser.add_argument("--load-resistance", type=positive, required=True, metavar="OHM")
    parser.add_argument("--load-capacitance", type=positive, required=True, metavar="F")
    parser.add_argument("--wake-time", type=positive, required=True, metavar="S",
                        help="EN rising edge to full scale within 0.5 LSB, from the wake deck")
    parser.add_argument("--out", required=True, help="parameter file to write")
    arguments = parser.parse_args(argv)
    if len(arguments.edges) != 2:
        raise InputError("--edges takes the rising edge, then the falling one")

    cells = read_cells(arguments.cells)
    offsets = read_offsets(arguments.offsets)
    zero, full = read_finals(arguments.finals)
    times_ns, current = read_step(arguments.step)
    rise_ns, fall_ns = (1e9 * edge for edge in arguments.edges)
    timing = fit_timing(times_ns, current, rise_ns, fall_ns, 1e9 * arguments.window, zero, full)
    text, pin_capacitance = parameters(cells, offsets, timing, full, zero,
                                       arguments.load_resistance, arguments.load_capacitance, arguments.wake_time)
    with open(arguments.out, "w", encoding="utf-8") as out:
        out.write(text)
    return {
        "clock_to_output_ns": timing.delay_ns,
        "pin_capacitance_ff": 1e15 * pin_capacitance,
        "cell_node_tau_ns": timing.tau_cell_ns,
        "cell_node_fraction": timing.cell_fraction,
        "fit_rms_lsb": timing.rms * UNITS,
    }


if __name__ == "__main__":
    sys.exit(run(main))
