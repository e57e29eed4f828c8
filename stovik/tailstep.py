import sys

import numpy as np

from stovik import settling, wrdata
from stovik.cli import InputError, Parser, positive, run

MIN_POINTS = 10


def tail_step(time, current, window, lsb):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check(time, current, window, lsb)

    # Both points of a pair inside the window, so the step into the window is not counted
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < MIN_POINTS:
        raise InputError(f"fewer than {MIN_POINTS} points in the last {window * 1e6:g} us")
    return float(np.max(np.abs(np.diff(current[inside])))) / lsb


def check(time, current, window, lsb):
    settling.check_waveform(time, current)
    if not (np.isfinite(window) and window > 0):
        raise InputError(f"window {window} s is not positive")
    if window >= time[-1] - time[0]:
        raise InputError(f"window of {window * 1e6:g} us is not shorter than the record, "
                         f"{(time[-1] - time[0]) * 1e6:g} us")
    if not (np.isfinite(lsb) and lsb > 0):
        raise InputError(f"LSB {lsb} A is not positive")


def main(argv):
    parser = Parser(prog="python3 -m stovik.tailstep",
                    description="Largest difference between neighbouring points of the output over the record's last window.")
    parser.add_argument("table", help="wrdata table with columns time (s) and iout (A)")
    parser.add_argument("--window", type=positive, required=True, metavar="S", help="length of the record's tail (s)")
    parser.add_argument("--lsb", type=positive, required=True, metavar="A")
    arguments = parser.parse_args(argv)

    table = wrdata.read(arguments.table)
    time = wrdata.column(table, "time", arguments.table)
    current = wrdata.column(table, "iout", arguments.table)
    return {"tail_step_lsb": tail_step(time, current, arguments.window, arguments.lsb)}


if __name__ == "__main__":
    sys.exit(run(main))
