import csv
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from stovik import linearity, wrdata
from stovik.cli import InputError, Parser, positive, read_text, run
from stovik.modelfit import cell_names

LINE = re.compile(rf"([a-z][a-z0-9_]*)\s+({wrdata.NUMBER.pattern})")


# UNIT SIGMA
def read_sigma(path, row):
    """The unit bench's sigma/mean from signoff's values.csv, which must hold the row once."""
    with open(path, newline="", encoding="utf-8") as table:
        rows = [entry for entry in csv.DictReader(table) if entry.get("row") == row]
    if len(rows) != 1:
        raise InputError(f"{path}: {len(rows)} rows named {row}, one needed")
    try:
        sigma = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise InputError(f"{path}: {row} holds {rows[0].get('value')!r}, not a number") from None
    if not 0 < sigma < 0.2:
        raise InputError(f"{path}: {row} = {sigma:g} is no unit sigma over mean")
    return sigma


# PARAMETER FILE
def read_params(path):
    params = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise InputError(f"{path} line {number}: not one name and one number")
        params[match[1]] = float(match[2])
    for name in cell_names("low") + cell_names("high") + ["offset_low", "offset_high"]:
        if name not in params:
            raise InputError(f"{path}: no {name}")
    return params


def weights():
    """Units of each cell in the order of cell_names."""
    return [1 << linearity.BINARY_CELLS] * linearity.UNARY_CELLS + [1 << cell for cell in range(linearity.BINARY_CELLS)]


# MISMATCH
def draw(params, sigma, generator, range_name="low"):
    """A copy whose cells at one range are sums of their own units, each drawn about the fitted unit."""
    drawn = dict(params)
    for name, weight in zip(cell_names(range_name), weights()):
        unit = params[name] / weight
        drawn[name] = float(np.sum(unit * (1 + sigma * generator.standard_normal(weight))))
    return drawn


def write_params(path, params):
    Path(path).write_text("".join(f"{name} {value:.10e}\n" for name, value in params.items()), encoding="utf-8")


def yield_below(values, limit):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise InputError("no samples, or a sample that is not a number")
    return float(np.mean(values <= limit))


# MODEL RUNS
def simulate(program, stimulus, params_path, out_path):
    done = subprocess.run(["vvp", "-n", str(program), f"+stovik_params={params_path}", f"+stimulus={stimulus}",
                           "+range=0", f"+out={out_path}"], capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise InputError(f"the model failed on {params_path}: {(done.stdout + done.stderr).strip()}")
    result = linearity.linearity(linearity.read_transfer(out_path))
    return result.dnl_lsb, result.inl_lsb


def plot(path, dnl, inl, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7, 2.6), dpi=100)
    for axis, values, name, limits in ((axes[0], dnl, "worst |DNL| of a sample (LSB)", [0.5]),
                                       (axes[1], inl, "worst |INL| of a sample (LSB)", [0.5, 0.75])):
        axis.hist(values, bins=60, color="#4a6fa5")
        for limit in limits:
            axis.axvline(limit, color="#b03030", linewidth=1)
        axis.set_xlabel(name)
        axis.set_xlim(0, max(0.8, 1.05 * max(values)))
    axes[0].set_ylabel("samples")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    parser = Parser(prog="python3 -m stovik.montecarlo",
                    description="DNL and INL yields of the model with each unit drawn about its fitted current.")
    parser.add_argument("--params", required=True, help="fitted parameter file of stovik_model")
    parser.add_argument("--values", required=True, help="signoff values.csv of the unit bench's run")
    parser.add_argument("--row", default="unit_sigma", help="row of the unit current's sigma over mean")
    parser.add_argument("--program", required=True, help="compiled ramp bench of the model (vvp)")
    parser.add_argument("--stimulus", required=True, help="stimulus table of the ramp")
    parser.add_argument("--samples", type=int, default=5000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--limit", type=positive, default=0.5, metavar="LSB")
    parser.add_argument("--table", help="write each sample's worst DNL and INL here")
    parser.add_argument("--png", help="histogram to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    if arguments.samples < 1 or arguments.jobs < 1:
        raise InputError("--samples and --jobs must be positive")

    sigma = read_sigma(arguments.values, arguments.row)
    params = read_params(arguments.params)
    generator = np.random.default_rng(arguments.seed)

    # Every sample is drawn here in order, so the seed alone fixes the run however many jobs run it
    with tempfile.TemporaryDirectory() as folder:
        jobs = []
        for sample in range(arguments.samples):
            path = Path(folder, f"sample{sample}.params")
            write_params(path, draw(params, sigma, generator))
            jobs.append((path, Path(folder, f"sample{sample}.txt")))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lambda job: simulate(arguments.program, arguments.stimulus, *job), jobs))
    dnl, inl = (np.array(values) for values in zip(*results))

    if arguments.table:
        lines = ["sample dnl_lsb inl_lsb"] + [f"{sample} {d:.6f} {i:.6f}" for sample, (d, i) in enumerate(results)]
        Path(arguments.table).write_text("\n".join(lines) + "\n", encoding="utf-8")
    if arguments.png:
        plot(arguments.png, dnl, inl, arguments.title)
    return {
        "samples": arguments.samples,
        "unit_sigma_pct": 100 * sigma,
        "dnl_yield_pct": 100 * yield_below(dnl, arguments.limit),
        "inl_yield_pct": 100 * yield_below(inl, arguments.limit),
        "inl_yield_0p75_pct": 100 * yield_below(inl, 0.75),
        "dnl_worst_lsb": float(np.max(dnl)),
        "inl_worst_lsb": float(np.max(inl)),
        "dnl_median_lsb": float(np.median(dnl)),
        "inl_median_lsb": float(np.median(inl)),
    }


if __name__ == "__main__":
    sys.exit(run(main))
