import sys
from typing import NamedTuple

import numpy as np

from stovik import linearity
from stovik.cli import InputError, Parser, run

CODES = linearity.CODES


class Agreement(NamedTuple):
    error_lsb: np.ndarray
    worst_lsb: float
    worst_code: int
    lsb: float


def agreement(transistors, model):
    """|model - transistors| at each code, in LSB of the transistors' own end-point line."""
    transistors, model = (np.asarray(values, dtype=float) for values in (transistors, model))
    if transistors.shape != (CODES,) or model.shape != (CODES,):
        raise InputError(f"both ramps need {CODES} codes, got {transistors.size} and {model.size}")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))):
        raise InputError("a ramp holds a non-finite current")
    lsb = (transistors[-1] - transistors[0]) / (CODES - 1)
    if not lsb > 0:
        raise InputError(f"the transistors' full scale {transistors[-1] - transistors[0]:g} A is not positive")
    error = np.abs(model - transistors) / lsb
    worst = int(np.argmax(error))
    return Agreement(error, float(error[worst]), worst, float(lsb))


def write_ramp(path, transistors, model):
    lines = ["code iout_transistors iout_model"]
    lines += [f"{code} {measured:.10e} {modelled:.10e}" for code, (measured, modelled) in enumerate(zip(transistors, model))]
    with open(path, "w", encoding="utf-8") as out:
        out.write("\n".join(lines) + "\n")


def main(argv):
    parser = Parser(prog="python3 -m stovik.agreement",
                    description="Worst difference between the model's ramp and the transistors' at the same read times.")
    parser.add_argument("transistors", help="wrdata table with columns code and iout (A) from the transistors")
    parser.add_argument("model", help="table with columns code and iout (A) from the model")
    parser.add_argument("--out", required=True, help="ramp table to write: code iout_transistors iout_model")
    arguments = parser.parse_args(argv)
    transistors = linearity.read_transfer(arguments.transistors)
    model = linearity.read_transfer(arguments.model)
    result = agreement(transistors, model)
    write_ramp(arguments.out, transistors, model)
    return {"error_lsb": result.worst_lsb, "error_code": result.worst_code}


if __name__ == "__main__":
    sys.exit(run(main))
