import sys
from typing import NamedTuple

import numpy as np

from stovik import wrdata
from stovik.cli import InputError, Parser, positive, run


class Held(NamedTuple):
    error_lsb: np.ndarray
    worst_lsb: float
    worst_code: int
    worst_row: int


def held_error(held_codes, held, dc_codes, dc, lsb):
    held_codes, held, dc_codes, dc = (np.asarray(values, dtype=float) for values in (held_codes, held, dc_codes, dc))
    if held_codes.shape != held.shape or dc_codes.shape != dc.shape or held.ndim != 1:
        raise InputError("codes and currents differ in length")
    if held.size != dc.size:
        raise InputError(f"{held.size} held values against {dc.size} DC values")
    if held.size == 0:
        raise InputError("no codes")
    if not all(np.all(np.isfinite(values)) for values in (held_codes, held, dc_codes, dc)):
        raise InputError("a non-finite value")
    if not (np.isfinite(lsb) and lsb > 0):
        raise InputError(f"LSB {lsb} A is not positive")

    # PAIRING BY ROW
    wrong = np.flatnonzero(np.abs(held_codes - dc_codes) > 1e-6)
    if wrong.size:
        row = wrong[0]
        raise InputError(f"row {row + 1}: code {held_codes[row]:g} held against code {dc_codes[row]:g} at DC")
    codes = np.round(held_codes)
    if np.any(np.abs(held_codes - codes) > 1e-6) or np.any((codes < 0) | (codes > 255)):
        raise InputError("a code that is not an integer from 0 to 255")

    error = np.abs(held - dc) / lsb
    worst = int(np.argmax(error))
    return Held(error, float(error[worst]), int(codes[worst]), worst + 1)


def main(argv):
    parser = Parser(prog="python3 -m stovik.held",
                    description="Worst difference between values held at the end of each period and the same codes at DC.")
    parser.add_argument("held", help="wrdata table with columns code and iout (A) from the transient run")
    parser.add_argument("dc", help="wrdata table with columns code and iout (A) at DC")
    parser.add_argument("--lsb", type=positive, required=True, metavar="A")
    arguments = parser.parse_args(argv)

    held_table = wrdata.read(arguments.held)
    dc_table = wrdata.read(arguments.dc)
    held_codes = wrdata.column(held_table, "code", arguments.held)
    held = wrdata.column(held_table, "iout", arguments.held)
    dc_codes = wrdata.column(dc_table, "code", arguments.dc)
    dc = wrdata.column(dc_table, "iout", arguments.dc)
    if held.size != dc.size:
        raise InputError(f"{arguments.held} has {held.size} rows, {arguments.dc} has {dc.size}")
    try:
        result = held_error(held_codes, held, dc_codes, dc, arguments.lsb)
    except InputError as error:
        raise InputError(f"{arguments.held} against {arguments.dc}: {error}") from None
    return {"held_error_lsb": result.worst_lsb, "worst_code": result.worst_code}


if __name__ == "__main__":
    sys.exit(run(main))
