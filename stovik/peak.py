import sys

import numpy as np

from stovik import settling, wrdata
from stovik.cli import InputError, Parser, numbers, positive, run


def peaks(time, current, edges, finals, lsb):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    check(time, current, edges, finals, lsb)

    ends = np.append(edges[1:], np.inf)
    found = []
    for number, (edge, end, final) in enumerate(zip(edges, ends, finals), 1):
        inside = (time >= edge) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise InputError(f"edge {number} at {edge * 1e6:g} us: fewer than 2 points in its window")
        found.append(np.max(np.abs(current[inside] - final)) / lsb)
    return found


def check(time, current, edges, finals, lsb):
    settling.check_record(time, current, edges, scale=1e6, unit="us")
    settling.check_finals(finals, edges)
    if not (np.isfinite(lsb) and lsb > 0):
        raise InputError(f"LSB {lsb} A is not positive")


def main(argv):
    parser = Parser(prog="python3 -m stovik.peak",
                    description="Largest distance of the output from each edge's final value, up to the next edge.")
    parser.add_argument("table", help="wrdata table with columns time (s) and iout (A)")
    parser.add_argument("--edges", type=numbers, required=True, metavar="T1,T2", help="edge times (s)")
    parser.add_argument("--finals", type=numbers, required=True, metavar="F1,F2", help="final values (A), one per edge")
    parser.add_argument("--lsb", type=positive, required=True, metavar="A")
    arguments = parser.parse_args(argv)

    table = wrdata.read(arguments.table)
    time = wrdata.column(table, "time", arguments.table)
    current = wrdata.column(table, "iout", arguments.table)
    found = peaks(time, current, arguments.edges, arguments.finals, arguments.lsb)
    figures = {"peak_lsb": max(found)}
    figures |= {f"peak_edge{number}_lsb": value for number, value in enumerate(found, 1)}
    return figures


if __name__ == "__main__":
    sys.exit(run(main))
