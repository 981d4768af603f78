#!/usr/bin/env python3
"""Held-photon split of the quench bench, one line a corner, from a sign-off run's quench logs."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
VEX = ["1.5", "3.0"]
FIGURES = [
    ("window_ns", "W"),
    ("t_held_cross_ns", "held photon at the crossing"),
    ("rearm_after_crossing_cross_ns", "rearm after the crossing"),
    ("response_cross_ns", "response after rearm"),
    ("recovery_n_delay_cross_ns", "recovery_n rises after rearm"),
    ("recovery_delay_cross_ns", "recovery falls after rearm"),
    ("timeout_lead_cross_ns", "timeout cleared before rearm ends"),
    ("rearm_ns", "rearm pulse"),
]
LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")


def read_log(path):
    """Every 'name = value' line that ngspice printed in one run log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        found = LINE.match(line.strip())
        if found:
            values[found["name"]] = float(found["value"])
    return values


def split_table(quench_folder):
    """Markdown lines of the split; a missing log or figure raises ValueError."""
    header = "| Corner, vex | " + " | ".join(label for _, label in FIGURES) + " |"
    lines = [header, "|---" * (len(FIGURES) + 1) + "|"]
    for corner in CORNERS:
        for vex in VEX:
            log = Path(quench_folder) / f"{corner}_vex_{vex}" / "run.log"
            if not log.is_file():
                raise ValueError(f"no quench log at {corner}, vex {vex}: {log}")
            values = read_log(log)
            missing = [name for name, _ in FIGURES if name not in values]
            if missing:
                raise ValueError(f"{log} has no {', '.join(missing)}")
            cells = [f"{values[name]:.3f} ns" for name, _ in FIGURES]
            lines.append(f"| {corner}, {vex} V | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("quench_folder", help="for example build/signoff/quaspad/spec/quench")
    args = parser.parse_args(argv)
    try:
        print("\n".join(split_table(args.quench_folder)))
    except ValueError as error:
        print(f"quench_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
