import sys

from stovik import linearity
from stovik.cli import InputError, Parser, positive, run


def fullscale_error_pct(transfer, lsb):
    """Code 255 against 255 nominal LSB, as the fullscale bench judges the transistors."""
    return 100 * (transfer[-1] / (255 * lsb) - 1)


def ramp_figures(path, lsb):
    transfer = linearity.read_transfer(path)
    result = linearity.linearity(transfer)
    if result.lsb > 2 * lsb or result.lsb < lsb / 2:
        raise InputError(f"{path}: the ramp's LSB of {result.lsb:g} A is not near the "
                         f"nominal {lsb:g} A, so the range or the table is wrong")
    return result.dnl_lsb, result.inl_lsb, fullscale_error_pct(transfer, lsb)


def main(argv):
    parser = Parser(prog="python3 -m stovik.modelramp",
                    description="DNL and INL (end-point line), the worse of both ranges, and each "
                                "range's full-scale error of the model's ramps.")
    parser.add_argument("low", help="wrdata table of the low range, columns code and iout (A, sink positive)")
    parser.add_argument("high", help="the same at the high range")
    parser.add_argument("--lsb-low", type=positive, required=True, metavar="A", help="nominal LSB of the low range")
    parser.add_argument("--lsb-high", type=positive, required=True, metavar="A", help="nominal LSB of the high range")
    arguments = parser.parse_args(argv)
    low = ramp_figures(arguments.low, arguments.lsb_low)
    high = ramp_figures(arguments.high, arguments.lsb_high)
    return {"dnl_lsb": max(low[0], high[0]), "inl_lsb": max(low[1], high[1]),
            "fullscale_low_error_pct": low[2], "fullscale_high_error_pct": high[2]}


if __name__ == "__main__":
    sys.exit(run(main))
