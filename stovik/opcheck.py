import sys

from stovik.cli import InputError, Parser, read_text, run

TRANSIENT_START = "Initial Transient Solution"
FALLBACK = "Transient op started"


def op_fallback(text):
    """1 where ngspice reached the transient's starting point only by its transient-op fallback."""
    if TRANSIENT_START not in text:
        raise InputError(f"no '{TRANSIENT_START}' in the log, so no transient ran")
    before = text.split(TRANSIENT_START, 1)[0]
    return int(FALLBACK in before)


def main(argv):
    parser = Parser(prog="python3 -m stovik.opcheck",
                    description="Whether a transient started from a converged operating point.")
    parser.add_argument("log", help="ngspice log of one transient run")
    arguments = parser.parse_args(argv)
    try:
        return {"op_fallback": op_fallback(read_text(arguments.log))}
    except InputError as error:
        raise InputError(f"{arguments.log}: {error}") from None


if __name__ == "__main__":
    sys.exit(run(main))
