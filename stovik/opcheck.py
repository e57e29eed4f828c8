import sys

from stovik.cli import InputError, Parser, read_text, run

TRANSIENT_START = "Initial Transient Solution"
FALLBACK = "Transient op started"

# d_cosim only warns where Icarus cannot load the logic, and the transient runs on with the logic's
# outputs held low, so these lines void the run
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def op_fallback(text):
    """1 where ngspice reached the transient's starting point only by its transient-op fallback."""
    if TRANSIENT_START not in text:
        raise InputError(f"no '{TRANSIENT_START}' in the log, so no transient ran")
    for failure in COSIM_FAILURES:
        if failure in text:
            raise InputError(f"'{failure}' in the log, so the logic did not run in the co-simulation")
    before = text.split(TRANSIENT_START, 1)[0]
    return int(FALLBACK in before)


def main(argv):
    parser = Parser(prog="python3 -m stovik.opcheck",
                    description="Whether a transient started from a converged operating point, with its logic loaded.")
    parser.add_argument("log", help="ngspice log of one transient run")
    arguments = parser.parse_args(argv)
    try:
        return {"op_fallback": op_fallback(read_text(arguments.log))}
    except InputError as error:
        raise InputError(f"{arguments.log}: {error}") from None


if __name__ == "__main__":
    sys.exit(run(main))
