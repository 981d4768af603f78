#!/usr/bin/env python3
"""Flow bench: quaspad_counter through flow/run.sh, then its violations and the
worst slack at the slow and fast Liberty corners from the flow's own reports."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("results/sky130hd/quaspad_counter/base")
LOGS = Path("logs/sky130hd/quaspad_counter/base")

# every kind of violation the routed counter may carry, by metric name
ROUTE_METRICS = {"detailedroute__route__drc_errors": "drc_errors",
                 "detailedroute__antenna__violating__nets": "antenna_nets",
                 "detailedroute__antenna__violating__pins": "antenna_pins"}
FINISH_METRICS = {"finish__timing__drv__max_slew": "max_slew_pins",
                  "finish__timing__drv__max_cap": "max_cap_pins",
                  "finish__timing__drv__max_fanout": "max_fanout_pins"}
SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns (\S+)$")


class ReportError(Exception):
    pass


def metrics(path, names):
    """{name: count} from one of the flow's metric files; a missing file or name, or a value
    that is not a whole number of zero or more, raises."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: unreadable: {error}") from None
    found = {}
    for name in names:
        if name not in table:
            raise ReportError(f"{path}: no {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {name} is {value!r}, not a count")
        found[name] = value
    return found


def slack(path, corner):
    """(setup, hold) worst slack in ns from flow/slack.tcl's log of one corner; each line
    must stand exactly once, under the right corner."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if lines.count(f"corner {corner}") != 1:
        raise ReportError(f"{path}: not one report of corner {corner}")
    found = {}
    for line in lines:
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise ReportError(f"{path}: {kind} slack reported twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: {kind} slack {text!r} is not a number") from None
        if value != value or abs(value) > 1e6:
            raise ReportError(f"{path}: {kind} slack {text!r} is not a slack")
        found[kind] = value
    if set(found) != {"setup", "hold"}:
        raise ReportError(f"{path}: no {' and no '.join(sorted({'setup', 'hold'} - set(found)))} slack")
    return found["setup"], found["hold"]


def worst(setup_and_hold):
    """The corner's slack row: the smaller of its setup and hold slack."""
    return min(setup_and_hold)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    environment = dict(os.environ, FLOW_WORK=str(work))
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ReportError(f"flow/run.sh failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")

    counts = metrics(work / LOGS / "5_2_route.json", ROUTE_METRICS)
    counts.update(metrics(work / LOGS / "6_report.json", FINISH_METRICS))
    slow = slack(work / "slack_slow.log", "slow")
    fast = slack(work / "slack_fast.log", "fast")

    labels = ROUTE_METRICS | FINISH_METRICS
    for name, value in counts.items():
        print(f"{labels[name]} = {value}")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slow_ns = {slow[0]:.4f}")
    print(f"hold_slow_ns = {slow[1]:.4f}")
    print(f"setup_fast_ns = {fast[0]:.4f}")
    print(f"hold_fast_ns = {fast[1]:.4f}")
    print(f"slack_slow_ns = {worst(slow):.4f}")
    print(f"slack_fast_ns = {worst(fast):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
