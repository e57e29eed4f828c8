import re
import sys
from typing import NamedTuple

import numpy as np

from stovik import wrdata
from stovik.cli import InputError, Parser, read_text, run

CODES = 256
BINARY_CELLS = 4
UNARY_CELLS = 15
CELLS = BINARY_CELLS + UNARY_CELLS
WEIGHTS = np.array([1 << cell for cell in range(BINARY_CELLS)] + [1 << BINARY_CELLS] * UNARY_CELLS)

# PLAUSIBLE UNIT CURRENT
# A quarter of the 40 nA LSB to four times the 160 nA one, and within half of the median cell's unit:
# a cell outside is a broken bench, not data.
UNIT_LOW = 10e-9
UNIT_HIGH = 640e-9
SPREAD = 0.5

CELL_LINE = re.compile(r"\s*icell(\d+)\s*=(.*)", re.IGNORECASE)
# A vector that went complex prints a zero imaginary part after a comma
VALUE = re.compile(rf"\s*({wrdata.NUMBER.pattern})(?:,[-+]?0\.?0*(?:e[-+]?\d+)?)?\s*", re.IGNORECASE)


class Linearity(NamedTuple):
    lsb: float
    dnl: np.ndarray  # codes 1 to 255
    inl: np.ndarray  # codes 0 to 255
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int


# CELL CURRENTS
def read_cells(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = CELL_LINE.fullmatch(line)
        if not match:
            continue
        cell = int(match[1])
        if cell >= CELLS:
            raise InputError(f"{path} line {number}: icell{cell} is not a cell (0 to {CELLS - 1})")
        text = match[2].strip()
        if wrdata.NOT_FINITE.fullmatch(text):
            raise InputError(f"{path} line {number}: icell{cell} = {text} is not a finite number")
        value = VALUE.fullmatch(text)
        if not value:
            raise InputError(f"{path} line {number}: icell{cell} = {text!r} is not a number")
        wrdata.check_exponent(value[1], f"{path} line {number}: icell{cell}")
        current = float(value[1])
        if cell in found and found[cell] != current:
            raise InputError(f"{path} line {number}: icell{cell} printed twice, {found[cell]:g} and {current:g}")
        found[cell] = current

    missing = [f"icell{cell}" for cell in range(CELLS) if cell not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    cells = np.array([found[cell] for cell in range(CELLS)])
    check_window(cells, path)
    return cells


def check_window(cells, path):
    units = cells / WEIGHTS
    for cell, (current, unit) in enumerate(zip(cells, units)):
        if not UNIT_LOW <= unit <= UNIT_HIGH:
            raise InputError(f"{path}: icell{cell} = {current:g} A is {unit:g} A a unit, "
                             f"outside the plausible {UNIT_LOW:g} to {UNIT_HIGH:g} A")
    median = np.median(units)
    for cell, (current, unit) in enumerate(zip(cells, units)):
        if abs(unit / median - 1) > SPREAD:
            raise InputError(f"{path}: icell{cell} = {current:g} A is {unit:g} A a unit, "
                             f"more than {SPREAD:.0%} from the median unit of {median:g} A")


def transfer_from_cells(cells):
    cells = np.asarray(cells, dtype=float)
    if cells.shape != (CELLS,):
        raise InputError(f"{cells.size} cell currents, the DAC has {CELLS}")
    codes = np.arange(CODES)[:, None]
    binary = (codes >> np.arange(BINARY_CELLS)) & 1
    thermometer = (codes >> BINARY_CELLS) > np.arange(UNARY_CELLS)
    return np.hstack([binary, thermometer]).astype(float) @ cells


# MEASURED TRANSFER
def read_transfer(path):
    table = wrdata.read(path)
    codes = wrdata.column(table, "code", path)
    current = wrdata.column(table, "iout", path)
    if len(codes) != CODES:
        raise InputError(f"{path}: {len(codes)} codes, the transfer needs {CODES} (0 to {CODES - 1})")
    wrong = np.flatnonzero(np.abs(codes - np.arange(CODES)) > 1e-6)
    if wrong.size:
        row = wrong[0]
        raise InputError(f"{path}: row {row + 1} holds code {codes[row]:g} where {row} belongs (codes 0 to 255 in order)")
    if not current[-1] - current[0] > 0:
        raise InputError(f"{path}: full scale I(255) - I(0) = {current[-1] - current[0]:g} A, "
                         "but IOUT must be the sink current as a positive number")
    return current


# DNL AND INL
def linearity(transfer):
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != (CODES,):
        raise InputError(f"{transfer.size} points in the transfer, {CODES} needed")
    if not np.all(np.isfinite(transfer)):
        raise InputError("transfer holds a non-finite current")
    full_scale = transfer[-1] - transfer[0]
    if not full_scale > 0:
        raise InputError(f"full scale I(255) - I(0) = {full_scale:g} A is not positive")

    lsb = full_scale / (CODES - 1)
    dnl = np.diff(transfer) / lsb - 1
    inl = (transfer - transfer[0]) / lsb - np.arange(CODES)
    dnl_worst = int(np.argmax(np.abs(dnl)))
    inl_worst = int(np.argmax(np.abs(inl)))
    return Linearity(lsb, dnl, inl, abs(dnl[dnl_worst]), dnl_worst + 1, abs(inl[inl_worst]), inl_worst)


def figures(result):
    return {"dnl_lsb": result.dnl_lsb, "inl_lsb": result.inl_lsb, "lsb_na": result.lsb * 1e9}


def main(argv):
    parser = Parser(prog="python3 -m stovik.linearity",
                    description="DNL and INL against the end-point line, from cell currents or a measured transfer.")
    parser.add_argument("log", nargs="?", help="ngspice log with icell0 to icell18 (A)")
    parser.add_argument("--codes", metavar="TABLE", help="wrdata table with columns code and iout (A, sink positive)")
    arguments = parser.parse_args(argv)
    if (arguments.log is None) == (arguments.codes is None):
        raise InputError("give either a run log or --codes TABLE")

    if arguments.codes is not None:
        transfer = read_transfer(arguments.codes)
    else:
        transfer = transfer_from_cells(read_cells(arguments.log))
    return figures(linearity(transfer))


if __name__ == "__main__":
    sys.exit(run(main))
