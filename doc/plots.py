"""Plots of doc/datasheet.md: a fresh photon run, a sign-off run's dead times and doc/countrate.csv."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from datasheet_tables import TableError, read_limits, read_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quaspad.toml"
VEX = ["1.5", "3.0"]
SIZE = (8, 5)
DPI = 100
PLOTS = ["photon", "deadtime", "countrate"]
COUNTRATE_HEADER = ["rate_mphoton_s", "model_mcount_s", "law_mcount_s", "transistor_mcount_s"]


class PlotError(Exception):
    pass


def revision():
    """Short hash of HEAD, marked when tracked sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("no git revision: " + head.stderr.strip())
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = [line[3:] for line in status.stdout.splitlines() if not line[3:].endswith(".png")]
    return head.stdout.strip() + ("+changes" if changed else "")


def simulate(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return ROOT / "build" / "signoff" / f"quaspad.sim.{bench}" / "spec"


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: expected {len(names)} columns on every line")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_countrate(path):
    """The comment line and the columns of doc/countrate.csv; a blank transistor cell is NaN."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise PlotError(f"{path}: expected a comment line, a header and data")
    comment = lines[0].lstrip("#").strip()
    rows = list(csv.reader(lines[1:]))
    if rows[0] != COUNTRATE_HEADER:
        raise PlotError(f"{path}: header is not {','.join(COUNTRATE_HEADER)}")
    columns = {name: [] for name in COUNTRATE_HEADER}
    for number, fields in enumerate(rows[1:], start=3):
        if len(fields) != len(COUNTRATE_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(COUNTRATE_HEADER)}")
        for name, field in zip(COUNTRATE_HEADER, fields):
            if field.strip() == "" and name == "transistor_mcount_s":
                columns[name].append(np.nan)
                continue
            try:
                columns[name].append(float(field))
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} {field!r} is not a number") from None
    return comment, {name: np.array(values) for name, values in columns.items()}


def dead_times(values, corners):
    """Untrimmed dead time at vex 1.5 and 3.0 for each corner of one run's values.csv rows."""
    found = {}
    for row, corner, condition, value, _, _ in values:
        if row != "dead_time":
            continue
        vex = condition.removeprefix("vex=")
        if vex not in VEX:
            raise PlotError(f"dead_time at {corner} has the condition {condition!r}, expected vex={' or vex='.join(VEX)}")
        if (corner, vex) in found:
            raise PlotError(f"dead_time at {corner} {condition} given twice")
        found[(corner, vex)] = value
    missing = [f"{corner} vex={vex}" for corner in corners for vex in VEX if (corner, vex) not in found]
    if missing:
        raise PlotError(f"no dead_time figure at {', '.join(missing)}")
    return {corner: [found[(corner, vex)] for vex in VEX] for corner in corners}


def first_crossing(time, signal, level, after):
    """First time after `after` at which signal rises through level."""
    above = signal >= level
    rising = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after))
    if rising.size == 0:
        raise PlotError(f"no rise through {level:g} after {after * 1e9:g} ns")
    return time[rising[0] + 1]


def plot_photon(output, tag):
    spec = simulate("photon", "tt")
    wave = read_waveform(spec / "photon" / "tt" / "photon.dat")
    for name in ("time", "v(anode)", "v(monitor)", "v(out)", "v(xchannel.rearm)"):
        if name not in wave:
            raise PlotError(f"photon.dat has no column {name}")
    time = wave["time"]
    time_ns = time * 1e9
    current_ua = wave["v(monitor)"] * 1e3

    # The rearm pulse lasts under 1 ns, so it gets a window of its own.
    onset = first_crossing(time, current_ua, 100, 0)
    rearm = first_crossing(time, wave["v(xchannel.rearm)"], 1.65, onset) * 1e9
    windows = [(onset * 1e9 - 0.5, onset * 1e9 + 3.0), (0, time_ns[-1]), (rearm - 1.0, rearm + 2.5)]
    titles = ["onset and quench", "hold-off", "rearm and recharge"]

    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.subplots(3, 3, sharex="col", sharey="row", gridspec_kw={"width_ratios": [1, 1.6, 1]})
    for column, ((start, stop), title) in enumerate(zip(windows, titles)):
        shown = (time_ns >= start) & (time_ns <= stop)
        axes[0, column].plot(time_ns[shown], wave["v(anode)"][shown], color="tab:blue")
        axes[1, column].plot(time_ns[shown], current_ua[shown], color="tab:red")
        axes[1, column].axhline(100, color="grey", linestyle=":", linewidth=1)
        axes[2, column].plot(time_ns[shown], wave["v(xchannel.rearm)"][shown], color="tab:purple", label="rearm")
        axes[2, column].plot(time_ns[shown], wave["v(out)"][shown], color="tab:green", label="out")
        axes[2, column].set_xlabel("time (ns)", fontsize=8)
        axes[2, column].set_xlim(start, stop)
        axes[0, column].set_title(title, fontsize=9)
    axes[0, 0].set_ylabel("anode (V)", fontsize=8)
    axes[1, 0].set_ylabel("avalanche (uA)", fontsize=8)
    axes[2, 0].set_ylabel("logic (V)", fontsize=8)
    axes[2, 1].legend(fontsize=7, loc="center right")
    axes[1, 2].annotate("latch current", (windows[2][0], 100), xytext=(3, 3), textcoords="offset points", fontsize=7, color="grey")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"One photon at rest, extracted channel, tt, vex 3.0 V, signoff sim on revision {tag}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_deadtime(paths, run, output):
    values = []
    for path in paths:
        try:
            values += read_values(path)
        except TableError as error:
            raise PlotError(str(error)) from None
    try:
        specs, corners = read_limits(ROOT / CONFIG)
        low, high = specs["dead_time"]["min"], specs["dead_time"]["max"]
    except (TableError, KeyError) as error:
        raise PlotError(f"{CONFIG}: no dead_time window ({error})") from None
    figures = dead_times(values, corners)

    figure = Figure(figsize=SIZE, dpi=DPI)
    axis = figure.subplots()
    axis.axhspan(low, high, color="tab:green", alpha=0.12, label=f"window, {low:g} to {high:g} ns")
    positions = np.arange(len(corners))
    for index, (vex, marker) in enumerate(zip(VEX, ["o", "s"])):
        times = [figures[corner][index] for corner in corners]
        axis.plot(positions + (index - 0.5) * 0.12, times, marker, markersize=7, label=f"vex {vex} V")
        for position, value in zip(positions, times):
            axis.annotate(f"{value:.1f}", (position + (index - 0.5) * 0.12, value), xytext=(8 if index else -8, 0),
                          textcoords="offset points", ha="left" if index else "right", va="center", fontsize=8)
    axis.set_xticks(positions, corners)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.set_ylim(low - 4, high + 4)
    axis.set_ylabel("dead time (ns)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"Dead time, untrimmed, extracted channel, nominal devices\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_countrate(source, output):
    comment, columns = read_countrate(source)
    rate = columns["rate_mphoton_s"]
    measured = ~np.isnan(columns["transistor_mcount_s"])

    figure = Figure(figsize=SIZE, dpi=DPI)
    axis = figure.subplots()
    axis.plot(rate, columns["law_mcount_s"], color="grey", linestyle="--", label="non-paralysable law")
    axis.plot(rate, columns["model_mcount_s"], color="tab:blue", label="model")
    axis.plot(rate[measured], columns["transistor_mcount_s"][measured], "o", color="tab:red", label="transistors")
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("photon rate (Mphoton/s)")
    axis.set_ylabel("count rate (Mcount/s)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("Count rate under Poisson arrivals\n" + comment, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # checked below, because argparse takes an empty list for one value outside choices
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)}; all three when none is named")
    parser.add_argument("--values", nargs="+", default=[], metavar="CSV",
                        help="spec/values.csv of the sign-off run whose dead_time rows are drawn")
    parser.add_argument("--run", default="", help="name of that run, as the plot should quote it")
    parser.add_argument("--countrate", default=str(ROOT / "doc" / "countrate.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        unknown = sorted(set(args.plots) - set(PLOTS))
        if unknown:
            raise PlotError(f"no plot named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
        args.plots = args.plots or PLOTS
        if "deadtime" in args.plots and not (args.values and args.run):
            raise PlotError("the dead-time plot needs --values and --run from a sign-off run")
        if "photon" in args.plots:
            plot_photon(out / "photon.png", revision())
        if "deadtime" in args.plots:
            plot_deadtime(args.values, args.run, out / "deadtime.png")
        if "countrate" in args.plots:
            plot_countrate(args.countrate, out / "countrate.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
