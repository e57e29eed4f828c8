import sys

from stovik import linearity
from stovik.cli import InputError, Parser, positive, run


def fullscale_error_pct(transfer, lsb):
    """Code 255 against 255 nominal LSB, as the fullscale bench judges the transistors."""
    return 100 * (transfer[-1] / (255 * lsb) - 1)


def main(argv):
    parser = Parser(prog="python3 -m stovik.modelramp",
                    description="DNL, INL (end-point line) and full-scale error of the model's ramp.")
    parser.add_argument("table", help="wrdata table with columns code and iout (A, sink positive)")
    parser.add_argument("--lsb", type=positive, required=True, metavar="A", help="nominal LSB of the range")
    arguments = parser.parse_args(argv)
    transfer = linearity.read_transfer(arguments.table)
    result = linearity.linearity(transfer)
    if result.lsb > 2 * arguments.lsb or result.lsb < arguments.lsb / 2:
        raise InputError(f"{arguments.table}: the ramp's LSB of {result.lsb:g} A is not near the "
                         f"nominal {arguments.lsb:g} A, so the range or the table is wrong")
    return {"dnl_lsb": result.dnl_lsb, "inl_lsb": result.inl_lsb,
            "fullscale_error_pct": fullscale_error_pct(transfer, arguments.lsb)}


if __name__ == "__main__":
    sys.exit(run(main))
