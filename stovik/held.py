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
    if held_codes.shape != held.shape or dc_codes.shape != dc.shape or held.ndim != 1 or dc.ndim != 1:
        raise InputError("codes and currents differ in length")
    if held.size == 0 or dc.size == 0:
        raise InputError("no codes")
    if not all(np.all(np.isfinite(values)) for values in (held_codes, held, dc_codes, dc)):
        raise InputError("a non-finite value")
    if not (np.isfinite(lsb) and lsb > 0):
        raise InputError(f"LSB {lsb} A is not positive")
    codes, dc_by_code = integer_codes(held_codes), integer_codes(dc_codes)

    # PAIRING BY CODE
    # Every held code has one DC value, and every DC value is held at least once.
    settled = {}
    for code, value in zip(dc_by_code, dc):
        if code in settled:
            raise InputError(f"code {code} appears twice at DC")
        settled[code] = value
    for row, code in enumerate(codes, 1):
        if code not in settled:
            raise InputError(f"row {row}: code {code} has no DC value")
    unused = sorted(set(settled) - set(codes))
    if unused:
        raise InputError(f"code {unused[0]} at DC is never held")

    error = np.abs(held - np.array([settled[code] for code in codes])) / lsb
    worst = int(np.argmax(error))
    return Held(error, float(error[worst]), int(codes[worst]), worst + 1)


def integer_codes(values):
    codes = np.round(values)
    if np.any(np.abs(values - codes) > 1e-6) or np.any((codes < 0) | (codes > 255)):
        raise InputError("a code that is not an integer from 0 to 255")
    return [int(code) for code in codes]


def main(argv):
    parser = Parser(prog="python3 -m stovik.held",
                    description="Worst difference between values held at the end of each period and the same codes at DC, paired by code.")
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
    try:
        result = held_error(held_codes, held, dc_codes, dc, arguments.lsb)
    except InputError as error:
        raise InputError(f"{arguments.held} against {arguments.dc}: {error}") from None
    return {"held_error_lsb": result.worst_lsb, "worst_code": result.worst_code}


if __name__ == "__main__":
    sys.exit(run(main))
