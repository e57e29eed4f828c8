import sys

import numpy as np

from stovik import wrdata
from stovik.cli import InputError, Parser, numbers, positive, run

TAIL = 0.1
MIN_WINDOW_POINTS = 20
MIN_TAIL_POINTS = 3


def settle_times(time, current, edges, lsb, band=0.5, finals=None):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    check(time, current, edges, lsb, band, finals)

    ends = np.append(edges[1:], time[-1])
    return [settle_time(time, current, edge, end, lsb * band, None if finals is None else finals[index], index + 1)
            for index, (edge, end) in enumerate(zip(edges, ends))]


def check(time, current, edges, lsb, band, finals):
    check_record(time, current, edges)
    if not (np.isfinite(lsb) and lsb > 0):
        raise InputError(f"LSB {lsb} A is not positive")
    if not (np.isfinite(band) and band > 0):
        raise InputError(f"band {band} LSB is not positive")
    if finals is not None:
        check_finals(finals, edges)


def check_finals(finals, edges):
    if len(finals) != edges.size:
        raise InputError(f"{len(finals)} finals for {edges.size} edges")
    if not np.all(np.isfinite(finals)):
        raise InputError("a final value is not finite")


def check_waveform(time, current):
    if time.ndim != 1 or time.shape != current.shape:
        raise InputError("time and current differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise InputError("the waveform holds a non-finite value")
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise InputError("time does not run forward")


def check_record(time, current, edges, scale=1e9, unit="ns"):
    check_waveform(time, current)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise InputError("no edge times")
    if np.any(np.diff(edges) <= 0):
        raise InputError("edge times are not in increasing order")
    if edges[0] < time[0] or edges[-1] >= time[-1]:
        raise InputError(f"an edge lies outside the record, {time[0] * scale:g} to {time[-1] * scale:g} {unit}")


def settle_time(time, current, edge, end, tolerance, final, number):
    where = f"edge {number} at {edge * 1e9:g} ns"
    tail_start = end - TAIL * (end - edge)
    if np.count_nonzero((time >= edge) & (time <= end)) < MIN_WINDOW_POINTS:
        raise InputError(f"{where}: fewer than {MIN_WINDOW_POINTS} points in its window")
    if np.count_nonzero((time >= tail_start) & (time <= end)) < MIN_TAIL_POINTS:
        raise InputError(f"{where}: fewer than {MIN_TAIL_POINTS} points in the last 10% of its window")

    if final is None:
        tail_time, tail_current = window(time, current, tail_start, end)
        final = np.sum(np.diff(tail_time) * (tail_current[1:] + tail_current[:-1]) / 2) / (end - tail_start)

    # LAST EXIT FROM THE BAND
    window_time, window_current = window(time, current, edge, end)
    error = window_current - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        raise InputError(f"{where}: the output never leaves the band, so the edge made no step")
    last = outside[-1]
    if last == error.size - 1:
        raise InputError(f"{where}: still outside the band at the end of its window, not settled")
    bound = np.copysign(tolerance, error[last])
    fraction = (bound - error[last]) / (error[last + 1] - error[last])
    settled = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    if settled > tail_start:
        raise InputError(f"{where}: still outside the band at {settled * 1e9:g} ns, in the last 10% of its window, "
                         "not settled within the record")
    return settled - edge


def window(time, current, start, end):
    inside = (time > start) & (time < end)
    window_time = np.concatenate([[start], time[inside], [end]])
    return window_time, np.interp(window_time, time, current)


def finals_from_dc(table, path, codes):
    dc_codes = wrdata.column(table, "code", path)
    dc = wrdata.column(table, "iout", path)
    finals = []
    for code in codes:
        found = np.flatnonzero(np.abs(dc_codes - code) < 1e-6)
        if found.size != 1:
            raise InputError(f"{path}: code {code:g} appears {found.size} times, once needed")
        finals.append(float(dc[found[0]]))
    return finals


def main(argv):
    parser = Parser(prog="python3 -m stovik.settling",
                    description="Time from each edge to the last exit from final +- band LSB.")
    parser.add_argument("table", help="wrdata table with columns time (s) and iout (A)")
    parser.add_argument("--edges", type=numbers, required=True, metavar="T1,T2", help="edge times (s)")
    parser.add_argument("--lsb", type=positive, required=True, metavar="A")
    parser.add_argument("--band", type=positive, default=0.5, metavar="LSB")
    parser.add_argument("--finals", type=numbers, metavar="F1,F2", help="final values (A), one per edge")
    parser.add_argument("--dc", metavar="TABLE", help="wrdata table with columns code and iout (A) at DC")
    parser.add_argument("--codes", type=numbers, metavar="C1,C2", help="with --dc: the code that each edge settles to")
    arguments = parser.parse_args(argv)
    if (arguments.dc is None) != (arguments.codes is None):
        raise InputError("--dc and --codes go together")
    if arguments.dc is not None and arguments.finals is not None:
        raise InputError("give finals either by --finals or by --dc")
    if arguments.dc is not None:
        arguments.finals = finals_from_dc(wrdata.read(arguments.dc), arguments.dc, arguments.codes)

    table = wrdata.read(arguments.table)
    time = wrdata.column(table, "time", arguments.table)
    current = wrdata.column(table, "iout", arguments.table)
    times = settle_times(time, current, arguments.edges, arguments.lsb, arguments.band, arguments.finals)
    figures = {"settle_ns": max(times) * 1e9}
    figures |= {f"settle_edge{number}_ns": value * 1e9 for number, value in enumerate(times, 1)}
    return figures


if __name__ == "__main__":
    sys.exit(run(main))
