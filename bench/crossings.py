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

# each block's shortest bench, then the channel rows that a crossing can move
BENCHES = ["threshold", "block_anode", "block_timer", "block_control", "block_control_powerup",
           "quench", "deadtime", "recharge", "counting"]
MISMATCH = [("deadtime", "slow_hot", 30), ("deadtime", "fast_cold", 30),
            ("deadtime_short", "slow_hot", 30), ("deadtime_short", "fast_cold", 30)]
WORKERS = 4

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[\w.=, -]+?): (?P<values>\S.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>.+)$")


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


def simulate(config, bench, corner, samples):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    shown = " ".join(command)
    try:
        figures, rows = parse_output(text, bench)
        problem = None if figures else "no figure printed"
    except ValueError as error:
        figures, rows, problem = [], [], str(error)
    if problem:
        tail = " / ".join(text.strip().splitlines()[-3:])
        problem = f"{problem} (exit {done.returncode}): {tail}"
    return {"command": shown, "bench": bench, "corner": corner, "figures": figures,
            "rows": rows, "problem": problem}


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


def write_report(crossings, results, mismatch, made_on):
    lines = ["# Crossings and mismatch runs", ""]
    lines += [
        "These runs cover the crossings of the specification's ranges that the five sign-off corners leave out,",
        "and the dead time's mismatch at its two extreme corners. Every row of the sign-off configuration is",
        "judged at each crossing by `signoff sim`, and its verdict is copied here as printed, misses too.",
        f"The file was written by `make crossings` (bench/crossings.py) on revision {made_on}; the corners are",
        "defined in bench/crossings.toml.",
        "",
    ]
    lines += ["## Mismatch", "", "| Command | Figures | Rows |", "|---|---|---|"]
    for result in mismatch:
        lines.append(format_result(result))
    lines += [""]
    for corner in crossings:
        lines += [f"## {corner}", "", "| Command | Figures | Rows |", "|---|---|---|"]
        for result in results:
            if result["corner"] == corner:
                lines.append(format_result(result))
        lines += [""]
    REPORT.write_text("\n".join(lines))


def format_result(result):
    if result["problem"]:
        return f"| `{result['command']}` | did not run: {cell(result['problem'])} | |"
    figures = "<br>".join(cell(f"{where}: {values}") for where, values in result["figures"])
    rows = "<br>".join(cell(f"{name}: {verdict}") for name, verdict in result["rows"]) or "no row at this corner"
    return f"| `{result['command']}` | {figures} | {rows} |"


def main():
    crossings = crossing_names(ROOT / CROSSINGS)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_bench, CROSSINGS, bench, crossings, 0) for bench in BENCHES]
        mismatch_job = pool.submit(lambda: [simulate(SIGNOFF, bench, corner, samples)
                                            for bench, corner, samples in MISMATCH])
        results = [result for job in jobs for result in job.result()]
        mismatch = mismatch_job.result()
    write_report(crossings, results, mismatch, revision())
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
