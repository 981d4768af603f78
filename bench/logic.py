#!/usr/bin/env python3
"""Logic bench: the counter's self-checking testbench and its reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/quaspad_counter.sv"]

# testbench top, its files, and the figure that it prints
TESTBENCHES = [
    ("quaspad_counter_tb", ["tb/quaspad_counter_tb.sv", "tb/counter_reference.sv"], "failures"),
    ("quaspad_counter_reset_tb", ["tb/quaspad_counter_reset_tb.sv"], "reset_unknowns"),
]

# far longer than either testbench needs; a hung simulation fails the bench
TIMEOUT_S = 900


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The count that a testbench printed once as 'name = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{name} printed {len(lines)} times, expected once")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"can't read '{lines[0].strip()}'")
    return int(match[1])


def simulate(top, files, work):
    """Compile one testbench with the design and return what it printed."""
    compiled = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(compiled), "-s", top, *files, *DESIGN]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode or not compiled.is_file():
        raise BenchError(f"{top} did not compile:\n{done.stdout}{done.stderr}")

    done = subprocess.run(["vvp", "-n", str(compiled)], cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{top} stopped with exit code {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, files, name in TESTBENCHES:
            text = simulate(top, files, work)
            for line in text.splitlines():
                if not re.match(rf"\s*{name}\b", line):
                    print(f"{top}: {line}", file=sys.stderr)
            figures[name] = read_figure(text, name)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
