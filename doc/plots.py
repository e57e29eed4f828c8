import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stovik import agreement, linearity, wrdata  # noqa: E402
from stovik.cli import InputError  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SETTLING_EDGES = {"rising": 1.353845e-6, "falling": 2.892305e-6}
RANGE_EDGES = [10e-6, 130e-6]
FIGURE_SIZE = (6.4, 4.2)


def lsb(range_bit):
    return 40e-9 * (1 + 3 * range_bit)


# INPUTS
def folder(run, bench, name):
    path = run / "spec" / bench / name
    if not path.is_dir():
        raise InputError(f"no run folder {path}")
    return path


def table(path, *names):
    if not path.is_file():
        raise InputError(f"no file {path}")
    data = wrdata.read(path)
    return [wrdata.column(data, name, path) for name in names]


def ramp_table(path):
    """The model bench's ramp: a header line and one row of code and two currents for each code."""
    lines = path.read_text().split("\n")
    if lines[0].split() != ["code", "iout_transistors", "iout_model"]:
        raise InputError(f"{path}: header is not 'code iout_transistors iout_model'")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise InputError(f"{path}: every row needs three finite numbers")
    return rows.T


def printed(path, name):
    """A figure that a deck printed as 'name = value' in its log."""
    if not path.is_file():
        raise InputError(f"no file {path}")
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", path.read_text(), flags=re.M)
    if not found:
        raise InputError(f"{path}: no {name}")
    return float(found[-1])


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"no file {path}")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise InputError(f"{path}: not signoff's values table")
    return rows


# PLOTS
def plot_transfer(run, pyplot):
    logs = sorted((run / "spec" / "linearity").glob("*/run.log"))
    if not logs:
        raise InputError(f"no linearity runs under {run / 'spec' / 'linearity'}")
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    codes = np.arange(linearity.CODES)
    worst = None
    for log in logs:
        transfer = linearity.transfer_from_cells(linearity.read_cells(log))
        result = linearity.linearity(transfer)
        middle.plot(codes[1:], result.dnl, color="0.6", linewidth=0.3)
        bottom.plot(codes, result.inl, color="0.6", linewidth=0.3)
        if worst is None or result.inl_lsb > worst[1].inl_lsb:
            worst = (log, result, transfer)
    log, result, transfer = worst
    top.plot(codes, 1e6 * transfer, color="tab:red")
    middle.plot(codes[1:], result.dnl, color="tab:red", linewidth=0.8)
    bottom.plot(codes, result.inl, color="tab:red", linewidth=0.8, label=f"worst INL ({log.parent.name})")
    for axis, limit in ((middle, 0.5), (bottom, 0.75)):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="k", linestyle="--", linewidth=0.8)
    top.set_ylabel("IOUT (uA)")
    middle.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.legend(loc="lower right", fontsize=7)
    top.set_title(f"Transfer, DNL and INL of {len(logs)} mismatch samples (slow, 1.62 V)", fontsize=9)
    return figure


def plot_settling(run, pyplot):
    figure, axes = pyplot.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for range_bit, style in ((0, "-"), (1, ":")):
        for corner in CORNERS:
            path = folder(run, "settling", f"{corner}_range_{range_bit}")
            time, current = table(path / "iout.txt", "time", "iout")
            codes, dc = table(path / "dc.txt", "code", "iout")
            finals = {int(round(code)): value for code, value in zip(codes, dc)}
            for axis, (edge_name, edge), final in zip(axes, SETTLING_EDGES.items(), (finals[255], finals[0])):
                window = (time >= edge) & (time <= edge + 300e-9)
                error = np.abs(current[window] - final) / lsb(range_bit)
                axis.semilogy(1e9 * (time[window] - edge), np.maximum(error, 1e-3), style,
                              color=COLOURS[corner], linewidth=0.9, label=f"{corner}, range {range_bit}")
                axis.set_title(f"{edge_name} full-scale step", fontsize=9)
    for axis in axes:
        axis.axhline(0.5, color="k", linestyle="--", linewidth=0.8)
        axis.axvline(150, color="k", linestyle=":", linewidth=0.8)
        axis.set_xlabel("time from the clock edge (ns)")
        axis.set_ylim(1e-3, 400)
    axes[0].set_ylabel("|IOUT - operating point| (LSB)")
    axes[1].legend(fontsize=6)
    return figure


def plot_model(run, pyplot):
    ramps = sorted((run / "spec" / "model").glob("*/ramp.txt"))
    if not ramps:
        raise InputError(f"no ramp.txt under {run / 'spec' / 'model'}")
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for ramp in ramps:
        codes, transistors, model = ramp_table(ramp)
        result = agreement.agreement(transistors, model)
        top.plot(codes, 1e6 * transistors, label=f"transistors ({ramp.parent.name})")
        top.plot(codes, 1e6 * model, "--", label="model")
        bottom.plot(codes, (model - transistors) / result.lsb,
                    label=f"{ramp.parent.name}, worst {result.worst_lsb:.4f} LSB")
    bottom.set_title("model against the transistors; the limit is 0.25 LSB", fontsize=9)
    bottom.legend(fontsize=7)
    top.set_ylabel("IOUT (uA)")
    bottom.set_ylabel("model - transistors (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=7)
    return figure


def plot_rangestep(run, pyplot):
    figure, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in ("slow", "fast"):
        for range_bit, style in ((0, "-"), (1, ":")):
            path = folder(run, "rangestep", f"{corner}_range_{range_bit}")
            time, current = table(path / "iout.txt", "time", "iout")
            start, stepped = printed(path / "run.log", "start_a"), printed(path / "run.log", "stepped_a")
            final = np.where((time >= RANGE_EDGES[0]) & (time < RANGE_EDGES[1]), stepped, start)
            axis.semilogy(1e6 * time, np.maximum(np.abs(current - final) / lsb(0), 1e-3), style,
                          color=COLOURS[corner], linewidth=0.9, label=f"{corner}, starting at range {range_bit}")
    axis.axhline(0.5, color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(1e-3, 2e3)
    axis.set_xlabel("time (us); RANGE changes at 10 us and back at 130 us")
    axis.set_ylabel("|full scale - operating point| (low-range LSB)")
    axis.legend(fontsize=7)
    return figure


def plot_startup(run, pyplot):
    figure, axis = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        for range_bit, style in ((0, "-"), (1, ":")):
            path = folder(run, "startup", f"{corner}_range_{range_bit}")
            time, current = table(path / "iout.txt", "time", "iout")
            final = printed(path / "run.log", "final_a")
            axis.semilogy(1e6 * time, np.maximum(np.abs(current - final) / lsb(range_bit), 1e-3), style,
                          color=COLOURS[corner], linewidth=0.9, label=f"{corner}, range {range_bit}")
    axis.axhline(0.5, color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(1e-3, 2e3)
    axis.set_xlabel("time from the start of the 5 us ramp of VDD and the reference (us)")
    axis.set_ylabel("|full scale - operating point| (LSB)")
    axis.legend(fontsize=7)
    return figure


PLOTS = {"transfer": plot_transfer, "settling": plot_settling, "model": plot_model,
         "rangestep": plot_rangestep, "startup": plot_startup}


# DATASHEET TABLES
TIMES = ["settling", "bias_startup", "range_step", "supply_step", "top_held"]


def limits():
    rows = {}
    for path in (ROOT / "signoff" / "stovik.limits.toml", ROOT / "signoff" / "stovik.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def worst(row, found):
    low, high = row.get("min", -np.inf), row.get("max", np.inf)
    return min(found, key=lambda item: min(float(item["value"]) - low, high - float(item["value"])))


def netlist(run, row):
    bench = row["figure"].split(".")[0]
    if bench in ("model", "logic"):
        return "model"
    if bench == "flow":
        return "routed gates"
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if cells and "extracted by Magic" in cells[0].read_text():
        return "extracted blocks"
    return "schematic"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≤ {high:g}" if high is not None else f"≥ {low:g}"


def print_tables(run):
    rows, measured = limits(), values(run)
    print("| row | bench | limit | worst | unit | where | netlist | status |")
    print("|---|---|---|---|---|---|---|---|")
    for name, row in rows.items():
        found = [item for item in measured if item["row"] == name]
        bench = row["figure"].split(".")[0]
        if not found:
            print(f"| {name} | {bench} | {limit_text(row)} | | {row.get('unit', '')} | | | not measured in this run |")
            continue
        item = worst(row, found)
        value = float(item["value"])
        status = "met" if row.get("min", -np.inf) <= value <= row.get("max", np.inf) else "missed"
        status += " (stretch)" if row.get("stretch") else ""
        print(f"| {name} | {bench} | {limit_text(row)} | {value:.4g} | {item['unit']} | {item['where']} | "
              f"{netlist(run, row)} | {status} |")

    print()
    print("| row | where | value | unit |")
    print("|---|---|---|---|")
    for name in TIMES:
        for item in (item for item in measured if item["row"] == name):
            print(f"| {name} | {item['where']} | {float(item['value']):.4g} | {item['unit']} |")

    print()
    print("| corner | range | full scale error (%) | full scale (uA) | IREF pin (V) | IREF pin current (nA) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        for range_bit in (0, 1):
            log = folder(run, "fullscale", f"{corner}_range_{range_bit}") / "run.log"
            error = printed(log, "error_pct")
            full_scale = 1e6 * 255 * lsb(range_bit) * (1 + error / 100)
            print(f"| {corner} | {range_bit} | {error:.3f} | {full_scale:.3f} | {printed(log, 'iref_pin_v'):.3f} | "
                  f"{printed(log, 'iref_pin_na'):.3f} |")


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from one signoff run folder.")
    parser.add_argument("what", choices=["plots", "tables"])
    parser.add_argument("run", type=Path, help="signoff's folder of one configuration, as build/signoff/stovik")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=sorted(PLOTS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "tables":
            print_tables(arguments.run)
            return 0
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        figures = {name: PLOTS[name](arguments.run, pyplot) for name in arguments.only}
    except (InputError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        figure.tight_layout()
        figure.savefig(arguments.out / f"{name}.png", dpi=100)
        print(arguments.out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
