#!/usr/bin/env python3
"""Crossings and mismatch runs outside CI; writes doc/crossings.md (make crossings)."""

import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = "bench/crossings.toml"
SIGNOFF = "signoff/quaspad.toml"
REPORT = ROOT / "doc" / "crossings.md"
PRINTOUTS = ROOT / "build" / "crossings"

# each block's shortest bench, then the channel rows that a crossing can move
BENCHES = ["threshold", "block_anode", "block_timer", "block_control", "block_control_powerup",
           "quench", "deadtime", "deadtime_short", "recharge", "counting"]
MISMATCH = [("deadtime", "slow_hot", 30), ("deadtime", "fast_cold", 30),
            ("deadtime_short", "slow_hot", 30), ("deadtime_short", "fast_cold", 30)]
WORKERS = 4

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[\w.=, -]+?): (?P<values>\S.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>.+)$")
VERDICT = re.compile(r"^(?P<state>[^:]+): (?P<value>-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?: (?P<unit>[^\s(;]+))? \(")


def crossing_names(path):
    """Corners that the crossings file itself adds, in its order."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    names = [corner["name"] for corner in table.get("corner", [])]
    if not names:
        raise ValueError(f"{path} names no crossing")
    return names


def parse_output(text, bench):
    """Figure lines and row lines that signoff sim printed for one bench.

    Returns (figures, rows): figures is a list of (where, text of the values),
    rows is a list of (row name, verdict as printed). A line that starts with
    the bench's name but does not read as a figure line raises ValueError."""
    figures, rows = [], []
    for line in text.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            rows.append((row["row"], row["verdict"]))
            continue
        if not line.startswith(bench + " "):
            continue
        found = FIGURES.match(line)
        if not found or "=" not in found["values"]:
            raise ValueError(f"unreadable figure line: {line}")
        figures.append((found["where"], found["values"]))
    return figures, rows


def summary_cell(verdict):
    """The figure of one row verdict, with a miss marked.

    'met: 2.33001 ns (at most 2.5) at ...' gives '2.330 ns'. A verdict that
    carries no figure raises ValueError."""
    found = VERDICT.match(verdict)
    if not found:
        raise ValueError(f"unreadable row verdict: {verdict}")
    value = f"{float(found['value']):.4g}"
    if found["unit"]:
        value += " " + found["unit"]
    if "missed" in found["state"]:
        return f"**{value}, missed**"
    if found["state"].strip() != "met":
        return f"{value}, {found['state'].strip()}"
    return value


def simulate(config, bench, corner, samples):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    PRINTOUTS.mkdir(parents=True, exist_ok=True)
    printout = PRINTOUTS / f"{bench}_{corner}_{samples}.txt"
    printout.write_text(done.stdout + done.stderr + f"\nexit {done.returncode}\n")
    return read_printout(config, bench, corner, samples)


def read_printout(config, bench, corner, samples):
    """One run's result from its printout in build/crossings; a missing printout raises."""
    printout = PRINTOUTS / f"{bench}_{corner}_{samples}.txt"
    text = printout.read_text()
    shown = " ".join(["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)])
    try:
        figures, rows = parse_output(text, bench)
        problem = None if figures else "no figure printed"
    except ValueError as error:
        figures, rows, problem = [], [], str(error)
    if problem:
        tail = " / ".join(text.strip().splitlines()[-3:])
        problem = f"{problem}: {tail}"
    return {"command": shown, "bench": bench, "corner": corner, "figures": figures,
            "rows": rows, "problem": problem}


def sample_range(result, figure="t_dead_ns"):
    """The 'low..high' range of one figure over a run's mismatch samples."""
    for where, values in result["figures"]:
        if where.endswith("mismatch"):
            found = re.search(rf"\b{figure}=(-?[0-9.e+-]+)\.\.(-?[0-9.e+-]+)\(sigma", values)
            if found:
                return f"{float(found[1]):.4g} to {float(found[2]):.4g} ns"
    raise ValueError(f"no sample range of {figure} in {result['command']}")


def run_bench(config, bench, corners, samples):
    # One bench's runs share a run folder, so they go one after another.
    return [simulate(config, bench, corner, samples) for corner in corners]


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown revision"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def cell(text):
    return text.replace("|", "/")


def summary_table(corners, results, first_column):
    """One line a corner, one column a row, each cell the row's figure.

    A bench that did not run fills its rows' cells at that corner with 'did
    not run', so a missing figure is never an empty cell."""
    columns = []
    for result in results:
        for name, _ in result["rows"]:
            if name not in columns:
                columns.append(name)
    failed_benches = {(result["corner"], result["bench"]) for result in results if result["problem"]}
    row_bench = {name: result["bench"] for result in results for name, _ in result["rows"]}
    lines = ["| " + first_column + " | " + " | ".join(columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        cells = []
        for name in columns:
            verdicts = [verdict for result in results if result["corner"] == corner
                        for row, verdict in result["rows"] if row == name]
            if verdicts:
                try:
                    cells.append(cell(summary_cell(verdicts[0])))
                except ValueError:
                    cells.append("as printed: " + cell(verdicts[0]))
            elif (corner, row_bench[name]) in failed_benches:
                cells.append("did not run")
            else:
                cells.append("no row here")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def command_line(result):
    if result["problem"]:
        status = f"did not run: {cell(result['problem'])}"
    else:
        status = f"{len(result['figures'])} figure lines, {len(result['rows'])} rows"
    return f"| `{result['command']}` | {status} |"


def write_report(crossings, results, mismatch, made_on, again=False):
    lines = ["# Crossings and mismatch runs", ""]
    lines += summary_table(crossings, results, "Crossing")
    lines += [""]
    lines += summary_table([f"{corner}" for corner in dict.fromkeys(r["corner"] for r in mismatch)],
                           mismatch, "Corner, 30 mismatch samples")
    lines += ["", "| Bench, corner | Dead time over the 30 samples |", "|---|---|"]
    for result in mismatch:
        spread = "did not run" if result["problem"] else sample_range(result)
        lines.append(f"| {result['bench']}, {result['corner']} | {spread} |")
    lines += [
        "",
        "The first table gives each row of the sign-off configuration at the crossings of the specification's",
        "ranges that the five sign-off corners leave out; the second gives the dead time at both codes with 30",
        "mismatch samples at its two extreme corners, whose rows judge the nominal channel and the samples'",
        "sigma, and the third the spread of those samples. A missed row is marked, and each figure is the",
        "worst that its row judged at that corner. The crossings are defined in bench/crossings.toml.",
        f"The file was written by `make crossings` (bench/crossings.py) on revision {made_on}, from the",
        "commands below. Their full printouts are left in build/crossings/ and are not kept here.",
    ]
    if again:
        lines += ["The tables were written again from those printouts by `python3 bench/crossings.py --from-printouts`."]
    lines += [
        "",
        "| Command | Result |",
        "|---|---|",
    ]
    lines += [command_line(result) for result in mismatch + results]
    lines += [""]
    REPORT.write_text("\n".join(lines))


def main(argv=None):
    # --from-printouts writes the report again from build/crossings without simulating
    again = "--from-printouts" in (sys.argv[1:] if argv is None else argv)
    crossings = crossing_names(ROOT / CROSSINGS)
    if again:
        made_on = (PRINTOUTS / "revision").read_text().strip()
        results = [read_printout(CROSSINGS, bench, corner, 0) for bench in BENCHES for corner in crossings]
        mismatch = [read_printout(SIGNOFF, bench, corner, samples) for bench, corner, samples in MISMATCH]
    else:
        made_on = revision()
        PRINTOUTS.mkdir(parents=True, exist_ok=True)
        (PRINTOUTS / "revision").write_text(made_on + "\n")
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(run_bench, CROSSINGS, bench, crossings, 0) for bench in BENCHES]
            mismatch_job = pool.submit(lambda: [simulate(SIGNOFF, bench, corner, samples)
                                                for bench, corner, samples in MISMATCH])
            results = [result for job in jobs for result in job.result()]
            mismatch = mismatch_job.result()
    write_report(crossings, results, mismatch, made_on, again)
    failed = [result["command"] for result in results + mismatch if result["problem"]]
    missed = [result["command"] for result in results + mismatch
              if any("missed" in verdict for _, verdict in result["rows"])]
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(results) + len(mismatch)} runs, "
          f"{len(missed)} with a missed row, {len(failed)} that did not run")
    for command in failed:
        print(f"did not run: {command}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
