#!/usr/bin/env python3
"""Count-rate curve from the model, with transistor points; writes doc/countrate.csv and doc/countrate.md."""

import concurrent.futures
import datetime
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import model_bench  # noqa: E402
from model import count, non_paralysable_rate, poisson_arrivals  # noqa: E402

TABLE = ROOT / "doc" / "countrate.csv"
RECORD = ROOT / "doc" / "countrate.md"
COMMAND = "make countrate"
HEADER = "rate_mphoton_s,model_mcount_s,law_mcount_s,transistor_mcount_s"

# model curve: 0.1 to 40 Mphoton/s, and long sequences so that the curve is smooth
CURVE_RATES = np.round(np.logspace(np.log10(0.1e6), np.log10(40e6), 25), -3)
CURVE_LENGTH = 100_000
CURVE_SEED = 11

# transistor points: 200 arrivals each, as the count_agreement row
TRANSISTOR_RATES = [5e6, 10e6, 20e6, 40e6]


def model_rate(rate, timing):
    """Count rate of the model under a long seeded sequence at rate."""
    arrivals = poisson_arrivals(rate, CURVE_LENGTH, CURVE_SEED)
    return len(count(arrivals, timing)) / arrivals[-1]


def transistor_point(corner, rate):
    """(rate, arrivals, out edges) for the seeded 200 arrivals at rate on the extracted channel."""
    arrivals = model_bench.sequence(rate)
    out_edges, _ = model_bench.transistor_count(corner, corner.folder / f"sequence_{rate / 1e6:g}", arrivals)
    return rate, arrivals, out_edges


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RuntimeError(f"no revision from git: {done.stderr.strip()}")
    return done.stdout.strip()


def sequence_rate(span):
    return model_bench.SEQUENCE_LENGTH / span


def table_text(corner, release, timing, points):
    # A short sequence's own rate is some percent off its nominal one, so each
    # transistor point stands at the rate its 200 arrivals really have.
    measured = {round(sequence_rate(span), -3): out_edges / span for _, out_edges, _, span in points}
    rates = sorted(set(CURVE_RATES) | set(measured))
    lines = [f"# written by bench/countrate.py ({COMMAND}) at revision {release}, corner {corner.name}", HEADER]
    for rate in rates:
        law = non_paralysable_rate(rate, timing.dead_time)
        transistor = f"{measured[rate] / 1e6:.4f}" if rate in measured else ""
        lines.append(f"{rate / 1e6:g},{model_rate(rate, timing) / 1e6:.4f},{law / 1e6:.4f},{transistor}")
    return "\n".join(lines) + "\n"


def record_text(corner, release, date, timing, points, wall_time):
    rows = []
    for rate, out_edges, model_count, span in points:
        error = 100 * abs(model_count - out_edges) / out_edges
        rows.append(f"| {rate / 1e6:g} | {sequence_rate(span) / 1e6:.2f} | {span * 1e6:.2f} | {out_edges} "
                    f"| {model_count} | {error:.1f} |")
    return f"""# Count rate

This record is written by `bench/countrate.py`, run as `{COMMAND}` (`signoff sim bench/countrate.toml countrate --corner {corner.name}`), at revision {release} on {date}, corner {corner.name}. It took {wall_time:.0f} s.

The channel counts as a non-paralysable counter whose dead time is the sum of the sense delay, the timer's ramp, its comparator delay and the rearm time. The block benches at this corner give these delays, and the model then counts seeded Poisson sequences of {CURVE_LENGTH} arrivals from 0.1 to 40 Mphoton/s. A photon that lands in rearm after the anode has fallen through V_EX - RD·I_L is held and counted when rearm ends, so at high rates the model counts a little above the law m = n/(1 + n·τ).

| Parameter | Value |
|---|---|
| sense delay | {timing.sense_delay * 1e9:.3f} ns |
| timer R·C | {timing.rc * 1e9:.2f} ns |
| tap ratio k | {timing.k:.4f} |
| ramp, R·C·ln(1/(1 - k)) | {timing.ramp * 1e9:.2f} ns |
| comparator delay | {timing.comparator_delay * 1e9:.3f} ns |
| rearm, from timeout rising | {timing.rearm_time * 1e9:.3f} ns |
| held from, after timeout rising | {timing.crossing_time * 1e9:.3f} ns |
| dead time τ | {timing.dead_time * 1e9:.2f} ns |

The extracted channel was run on one seeded sequence of 200 arrivals at each of a few rates, and the model counted the same sequence. The transistor count is the number of out edges, each paired with its own avalanche. A sequence this short has a rate some percent off its nominal one, so the table gives both, and the curve places each transistor point at the rate that its sequence really has.

| Nominal rate (Mphoton/s) | Sequence rate (Mphoton/s) | Span (us) | Transistor count | Model count | Difference (%) |
|---|---|---|---|---|---|
{chr(10).join(rows)}

The curve is in `doc/countrate.csv`, with the law and the transistor points beside the model.
"""


def main():
    started = time.monotonic()
    corner = model_bench.Corner(os.environ)
    release = revision()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        measured = pool.submit(model_bench.block_timing, corner)
        runs = [pool.submit(transistor_point, corner, rate) for rate in TRANSISTOR_RATES]
        timing = model_bench.model_timing(corner, measured.result())
        points = []
        for run in runs:
            rate, arrivals, out_edges = run.result()
            span = arrivals[-1] - model_bench.SEQUENCE_START
            points.append((rate, out_edges, len(count(arrivals, timing)), span))

    TABLE.write_text(table_text(corner, release, timing, points))
    wall_time = time.monotonic() - started
    RECORD.write_text(record_text(corner, release, date, timing, points, wall_time))

    print(f"model_dead_time_ns = {timing.dead_time * 1e9:.4f}")
    for rate, out_edges, model_count, _ in points:
        print(f"transistor_count_{rate / 1e6:g}m = {out_edges}")
        print(f"model_count_{rate / 1e6:g}m = {model_count}")
    print(f"wall_time_s = {wall_time:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"count-rate run failed: {error}", file=sys.stderr)
        sys.exit(1)
