import re
import sys

import numpy as np

from stovik.cli import InputError, Parser, read_text, run

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf(?:inity)?)", re.IGNORECASE)
EXPONENT = re.compile(r".*[eE][-+]?\d+")


# ngspice prints every value with an exponent, so one without has lost its last characters
def check_exponent(text, where):
    if not EXPONENT.fullmatch(text):
        raise InputError(f"{where}: {text} has no exponent, so the number was cut short")


def read(path):
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty table")

    # HEADER
    _, names = lines[0]
    if any(NUMBER.fullmatch(name) or NOT_FINITE.fullmatch(name) for name in names):
        raise InputError(f"{path}: no header line of vector names (wrdata needs set wr_vecnames)")
    if len(lines) == 1:
        raise InputError(f"{path}: header but no rows")

    # ROWS
    values = np.empty((len(lines) - 1, len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            length = "short" if len(fields) < len(names) else "long"
            raise InputError(f"{path} line {number}: {length} row, {len(fields)} values under {len(names)} names")
        for field in fields:
            if NOT_FINITE.fullmatch(field):
                raise InputError(f"{path} line {number}: {field} is not a finite number")
            if not NUMBER.fullmatch(field):
                raise InputError(f"{path} line {number}: {field!r} is not a number")
            check_exponent(field, f"{path} line {number}")
        values[row] = [float(field) for field in fields]

    # COLUMNS
    # wrdata repeats the scale when the scale is also a listed vector, so equal twins merge.
    table = {}
    for index, name in enumerate(names):
        if name in table and not np.array_equal(table[name], values[:, index]):
            raise InputError(f"{path}: two different columns named {name}")
        table[name] = values[:, index]
    return table


def column(table, name, path):
    if name not in table:
        raise InputError(f"{path}: no column {name} (columns: {' '.join(table)})")
    return table[name]


def main(argv):
    parser = Parser(prog="python3 -m stovik.wrdata", description="Check a wrdata table and count its rows and columns.")
    parser.add_argument("table")
    arguments = parser.parse_args(argv)
    table = read(arguments.table)
    return {"rows": len(next(iter(table.values()))), "columns": len(table)}


if __name__ == "__main__":
    sys.exit(run(main))
