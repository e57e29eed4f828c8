import argparse
import math
import re
import sys
from pathlib import Path


class InputError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        # Widen argparse's own pattern, which takes -4e-08 or -1e-8,2e-8 for an option
        self._negative_number_matcher = re.compile(r"-(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:,.*)?$")

    def error(self, message):
        raise InputError(message)


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None


# ARGUMENT TYPES
def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not positive: {text!r}")
    return value


def numbers(text):
    fields = text.split(",")
    if not all(field.strip() for field in fields):
        raise argparse.ArgumentTypeError(f"empty entry in the list {text!r}")
    return [number(field) for field in fields]


# FIGURES
def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
            continue
        if not math.isfinite(value):
            raise InputError(f"{name} came out as {value}")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def run(main, argv=None):
    # Format every figure before printing any, so a failure prints none
    try:
        text = format_figures(main(sys.argv[1:] if argv is None else argv))
    except InputError as error:
        return fail(str(error))
    except OSError as error:
        return fail(f"{error.filename}: {error.strerror}" if error.filename else str(error))
    print(text)
    return 0


def fail(message):
    print("error: " + " ".join(message.split()), file=sys.stderr)
    return 1
