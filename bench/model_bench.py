#!/usr/bin/env python3
"""Model bench: block parameters, then 200 seeded arrivals on the model and the extracted channel."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ChannelTiming, count, poisson_arrivals, read_parameters, write_parameters  # noqa: E402

# the sequence of the count_agreement row
SEQUENCE_SEED = 1
SEQUENCE_RATE = 10e6
SEQUENCE_LENGTH = 200
SEQUENCE_START = 20e-9
SEQUENCE_TAIL = 100e-9

# SPAD bench model: RD and the latch current, and the monitor's 1 V per mA
SPAD_RD = 5e3
SPAD_LATCH = 100e-6
ONSET_LEVEL = 0.1

# photon pulse of the benches: 1 mA, 20 ps edges, 100 ps flat
PHOTON_EDGE = 20e-12
PHOTON_FLAT = 100e-12

BLOCKS = ["load", "pullup", "reset", "sense", "control", "shifter", "timer"]
SUPPLIES = {"vq", "vdd", "vss"}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# As in the sign-off's own runs: the kit's native 5 V NMOS falls in a model bin
# whose pdits is negative on the ff process corner, and ngspice's model check
# would stop the run there (ng_nomodcheck).
SPICE_INIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
SIMULATOR_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                             r"interrupted due to error|ic on non-existent node|unknown subckt")


# ---- waveforms and edges

def crossings(time, values, level, rising=True):
    """Times at which values pass through level upward (rising) or downward, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("waveform time runs backwards")
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    step = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / step


def first_crossing(time, values, level, rising=True, after=-math.inf, name="event"):
    found = crossings(time, values, level, rising)
    found = found[found > after]
    if not len(found):
        raise ValueError(f"{name} not found: no {'rising' if rising else 'falling'} crossing of {level:g}")
    return float(found[0])


def unpaired_edges(onsets, out_edges):
    """Out edges missing or extra, where every avalanche onset must be followed by
    exactly one out edge before the next onset."""
    onsets, out_edges = np.sort(onsets), np.sort(out_edges)
    if not len(onsets):
        return len(out_edges)
    errors = np.count_nonzero(out_edges < onsets[0])
    for index, onset in enumerate(onsets):
        following = onsets[index + 1] if index + 1 < len(onsets) else math.inf
        inside = np.count_nonzero((out_edges > onset) & (out_edges < following))
        errors += abs(inside - 1)
    return int(errors)


def read_waveforms(path, names):
    """{name: values} and time from an ngspice wrdata file written for the given vectors."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform file: {error}") from None
    if table.shape[1] != 2 * len(names) or len(table) < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns and {len(table)} rows for {len(names)} vectors")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


# ---- timer ramp

def fit_ramp(time, ramp, start, stop):
    """(R·C, final level, start time) of v = final·(1 - exp(-(t - t0)/RC)) fitted between start and stop."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few ramp points to fit")
    t, v = time[inside], ramp[inside]
    if v[-1] <= v[0]:
        raise ValueError("the ramp does not rise")

    # dv/dt = (final - v)/RC is a straight line in v
    slope, intercept = np.polyfit(v, np.gradient(v, t), 1)
    if slope >= 0:
        raise ValueError("the ramp is not an RC charge: its slope does not fall as it rises")
    rc = -1 / slope
    final = intercept * rc
    if final <= v[-1]:
        raise ValueError(f"the ramp is not an RC charge: final level {final:g} under the ramp")
    t0 = float(np.mean(t - rc * np.log(final / (final - v))))

    residual = np.max(np.abs(final * (1 - np.exp(-(t - t0) / rc)) - v))
    if residual > 0.01 * v[-1]:
        raise ValueError(f"the ramp is not an RC charge: RC {rc:g}, final {final:g}, residual {residual:g}")
    return float(rc), float(final), t0


# ---- extracted netlist

def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SPICE_SCALE.get(found[2], 1.0)


def subcircuits(text):
    """{name: text} of every .subckt ... .ends in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1]] = match[0]
    return found


def net_capacitance(text, cell):
    """{net: total capacitance to every other net} from the capacitors of one subcircuit."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    totals = {}
    for line in cells[cell].splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"unreadable capacitor: {line}")
        first, second, value = words[1], words[2], spice_number(words[3])
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    if not totals:
        raise ValueError(f"{cell} holds no capacitor: is it extracted?")
    return totals


def block_nodes(path):
    """Node names inside a block's subcircuit: its ports and every device terminal."""
    nodes = set()
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            nodes.update(words[2:])
        elif words[0][0] in "xXmMrRcC":
            terminals = [word for word in words[1:] if "=" not in word]
            nodes.update(terminals[:-1] if words[0][0] in "xX" else terminals[:2])
    return nodes


def unnamed_wire(capacitance):
    """Capacitance on extracted nets that carry no name, which no block bench can place."""
    return sum(value for net, value in capacitance.items() if net.startswith("net_"))


def wire_loads(capacitance, instances, nets, prefix=""):
    """Capacitor cards that put each extracted net's wire capacitance on the bench's node.

    instances maps a block's instance name in the channel (xtimer) to its file, and nets
    names the channel's own nets that the bench carries. Returns (cards, extracted nets
    left out because the bench has no such node)."""
    cards, left_out = [], []
    nodes = {name: block_nodes(path) for name, path in instances.items()}
    for net, value in sorted(capacitance.items()):
        if net in SUPPLIES or net.startswith("net_"):
            continue
        block, _, inner = net.partition("_")
        if block in nodes and inner in nodes[block]:
            node = f"{prefix}{block}.{inner}"
        elif net in nets:
            node = nets[net]
        else:
            left_out.append(net)
            continue
        cards.append(f"cwire_{len(cards)} {node} 0 {value:.6g}")
    return cards, left_out


# ---- photons

def photon_source(arrivals, name="iphoton"):
    """A PWL current source that fires a photon pulse at each arrival; overlapping pulses merge."""
    arrivals = np.sort(np.asarray(arrivals, dtype=float))
    if not len(arrivals) or arrivals[0] <= PHOTON_EDGE:
        raise ValueError("photons must arrive after the first edge time")
    length = 2 * PHOTON_EDGE + PHOTON_FLAT
    spans = []
    for arrival in arrivals:
        if spans and arrival <= spans[-1][1] + PHOTON_EDGE:
            spans[-1][1] = arrival + length
        else:
            spans.append([arrival, arrival + length])
    points = ["0 0"]
    for begin, end in spans:
        points += [f"{begin * 1e9:.4f}n 0", f"{(begin + PHOTON_EDGE) * 1e9:.4f}n 1m",
                   f"{(end - PHOTON_EDGE) * 1e9:.4f}n 1m", f"{end * 1e9:.4f}n 0"]
    lines, line = [], f"{name} 0 photon pwl("
    for point in points:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + point if line != f"{name} 0 photon pwl(" else point
    return "\n".join(lines + [line + ")"])


# ---- simulations

def simulate(folder, deck, output, names):
    """Run one deck in its own folder; any simulator error or missing output raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problem = SIMULATOR_ERROR.search(log)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed in {folder.name}: {reason}")
    return read_waveforms(folder / output, names)


def rig_text(schematic):
    """The channel rig, with its includes made absolute; the extracted run drops the schematic channel."""
    lines = []
    for line in (ROOT / "bench" / "channel_rig.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (ROOT / "bench" / words[1].strip("\"'")).resolve()
            if target.name == "quaspad_channel.spice" and not schematic:
                continue
            line = f'.include "{target}"'
        lines.append(line)
    return "\n".join(lines)


def supplies_text(nets=None):
    """The steady supplies, for the schematic channel or, given its nets, the flat extraction.

    On the extraction a latch node inside a block is xblock_node, and an initial
    condition on a node that the extraction does not name is dropped. That happens
    under a circuit fault, whose extraction keeps only the top cell's labels, and
    only the recovery latch's start is lost, which matters for mismatch samples
    and not for the nominal channel."""
    text = (ROOT / "bench" / "supplies.sp").read_text()
    if nets is None:
        return text
    text = re.sub(r"v\(xchannel\.(\w+)\.(\w+)\)", r"v(xchannel.\1_\2)", text)

    def keep(match):
        return match[0] if match[1] in nets else ""

    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            terms = re.sub(r"v\(xchannel\.(\w+)\)=\S+", keep, line[3:]).split()
            if not any("quench_n" in term for term in terms):
                raise ValueError("the extraction does not name quench_n, so the busy latch has no start")
            line = ".ic " + " ".join(terms)
        lines.append(line)
    return "\n".join(lines) + "\n"


TIMER_DECK = """* quaspad timer, driven and loaded by the control
.include "{header}"
.include "{root}/circuits/quaspad_timer.spice"
.include "{root}/circuits/quaspad_control.spice"

vvq vq 0 {{vq}}
vvdd vdd 0 {{vdd}}

* out (the shifter's output) raises the control's hold gate at 5 ns
vout out_drive 0 pwl(0 0 5n 0 5.1n {{vdd}})
rout out_drive out 1.5k
rdetect detect 0 10k

xcontrol detect timeout out quench_n busy hold rearm vq vdd 0 quaspad_control
xtimer hold timeout dt0 dt1 dt2 vdd 0 quaspad_timer

* untrimmed
rdt0 dt0 0 10k
rdt1 dt1 0 10k
rdt2 dt2 0 10k

.ic v(quench_n)={{vq}} v(xcontrol.recovery_n)={{vq}}

* extracted wire capacitance
{wires}

* the corner's values, after the rig's defaults
{corner}

.tran 10p 80n

.control
set num_threads=1
save v(hold) v(timeout) v(xtimer.ramp) v(xtimer.tap)
run
wrdata timer.txt v(hold) v(timeout) v(xtimer.ramp) v(xtimer.tap)
.endc
.end
"""

ANODE_DECK = """* quaspad anode side and control, one photon at rest
.include "{header}"
{flip_flop}
{rig}
{supplies}

iphoton 0 photon pwl(0 0 5n 0 5.02n 1m 5.12n 1m 5.14n 0)

* extracted wire capacitance
{wires}

* the corner's values, after the rig's defaults
{corner}

.tran 10p 80n

.control
set num_threads=1
save v(monitor) v(anode) v(xchannel.hold) v(xchannel.timeout) v(xchannel.rearm)
run
wrdata anode.txt v(monitor) v(anode) v(xchannel.hold) v(xchannel.timeout) v(xchannel.rearm)
.endc
.end
"""

SEQUENCE_DECK = """* quaspad channel, extracted, under a photon sequence
.include "{header}"
.include "{netlist}"
{rig}
{supplies}

{photons}

* the corner's values, after the rig's defaults
{corner}

* ngspice keeps its default maximum step, because a forced small one makes
* the microsecond run slow; trtol in the header keeps the rearm pulse resolved
.tran 10n {stop:.4f}n

.control
set num_threads=1
save v(monitor) v(out)
run
wrdata sequence.txt v(monitor) v(out)
.endc
.end
"""


class Corner:
    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vq = float(environment["SIGNOFF_VQ"])
            self.vex = float(environment["SIGNOFF_VEX"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except (KeyError, ValueError) as error:
            raise RuntimeError(f"the bench needs signoff's corner settings: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"{path} is missing")
        self.netlist_text = self.netlist.read_text()
        self.parameters = f".param vdd={self.vdd} vq={self.vq} vex={self.vex}"
        self.capacitance = net_capacitance(self.netlist_text, "quaspad_channel")


def timer_parameters(corner):
    """(R·C, k, comparator delay) from the timer's own circuit file."""
    instances = {"xtimer": ROOT / "circuits" / "quaspad_timer.spice",
                 "xcontrol": ROOT / "circuits" / "quaspad_control.spice"}
    nets = {net: net for net in ("hold", "timeout", "out", "detect", "quench_n", "busy", "rearm", "dt0", "dt1", "dt2")}
    wires, _ = wire_loads(corner.capacitance, instances, nets)
    deck = TIMER_DECK.format(header=corner.header, root=ROOT, wires="\n".join(wires), corner=corner.parameters)
    names = ["hold", "timeout", "ramp", "tap"]
    time, wave = simulate(corner.folder / "timer", deck, "timer.txt", names)
    return timer_figures(time, wave, corner.vdd)


def timer_figures(time, wave, vdd):
    """(R·C, k, comparator delay) from the hold, timeout, ramp and tap waveforms."""
    hold = first_crossing(time, wave["hold"], vdd / 2, name="hold rising")
    timeout = first_crossing(time, wave["timeout"], vdd / 2, after=hold, name="timeout rising")

    # The ramp can lead the tap for a moment as both switches close, so the
    # comparator's crossing is the last one before timeout rises.
    passing = crossings(time, wave["ramp"] - wave["tap"], 0.0)
    passing = passing[(passing > hold) & (passing < timeout)]
    if not len(passing):
        raise ValueError("the ramp never passed the tap before timeout rose")
    tap_crossing = float(passing[-1])
    rc, final, _ = fit_ramp(time, wave["ramp"], hold + 0.5e-9, tap_crossing)
    tap = float(np.interp(tap_crossing, time, wave["tap"]))
    k = tap / final
    ramp = rc * math.log(1 / (1 - k))

    # The comparator delay is the rest of the hold-off after the RC ramp, so it
    # also carries the hold inverter and the charging switch.
    return rc, k, timeout - hold - ramp


def anode_parameters(corner):
    """(sense delay, rearm time, crossing time) from the anode-side blocks with the control."""
    instances = {f"x{block}": ROOT / "circuits" / f"quaspad_{block}.spice" for block in BLOCKS}
    nets = {net: net for net in ("anode", "out", "dt0", "dt1", "dt2", "th0", "th1")}
    nets.update({net: f"xchannel.{net}" for net in ("detect", "quench_n", "busy", "hold", "rearm", "timeout")})
    wires, _ = wire_loads(corner.capacitance, instances, nets, prefix="xchannel.")
    flip_flop = subcircuits(corner.netlist_text).get("sky130_fd_sc_hd__dfxtp_1")
    if flip_flop is None:
        raise RuntimeError("the netlist has no sky130_fd_sc_hd__dfxtp_1 for the next stage")
    deck = ANODE_DECK.format(header=corner.header, flip_flop=flip_flop, rig=rig_text(True),
                             supplies=supplies_text(), wires="\n".join(wires),
                             corner=corner.parameters)
    names = ["monitor", "anode", "hold", "timeout", "rearm"]
    time, wave = simulate(corner.folder / "anode", deck, "anode.txt", names)
    return anode_figures(time, wave, corner.vdd, corner.vq, corner.vex)


def anode_figures(time, wave, vdd, vq, vex):
    """(sense delay, rearm time, crossing time) from the monitor, anode, hold, timeout and rearm waveforms."""
    onset = first_crossing(time, wave["monitor"], ONSET_LEVEL, name="avalanche onset")
    hold = first_crossing(time, wave["hold"], vdd / 2, after=onset, name="hold rising")
    timeout = first_crossing(time, wave["timeout"], vdd / 2, after=hold, name="timeout rising")
    rearm_start = first_crossing(time, wave["rearm"], vq / 2, after=timeout, name="rearm rising")
    rearm_end = first_crossing(time, wave["rearm"], vq / 2, rising=False, after=rearm_start,
                               name="rearm falling")
    crossing = first_crossing(time, wave["anode"], vex - SPAD_RD * SPAD_LATCH, rising=False,
                              after=timeout, name="anode under V_EX - RD·I_L")
    if not rearm_start <= crossing <= rearm_end:
        raise ValueError("the anode fell through V_EX - RD·I_L outside rearm")
    return hold - onset, rearm_end - timeout, crossing - timeout


def transistor_count(corner, folder, arrivals):
    """(out edges, avalanches) of the extracted channel under the arrivals."""
    stop = arrivals.max() + SEQUENCE_TAIL
    deck = SEQUENCE_DECK.format(header=corner.header, netlist=corner.netlist, rig=rig_text(False),
                                supplies=supplies_text(corner.capacitance), photons=photon_source(arrivals),
                                corner=corner.parameters, stop=stop * 1e9)
    time, wave = simulate(folder, deck, "sequence.txt", ["monitor", "out"])
    if time[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"the sequence run stopped at {time[-1]:g} s, short of {stop:g} s")
    onsets = crossings(time, wave["monitor"], ONSET_LEVEL)
    out_edges = crossings(time, wave["out"], corner.vdd / 2)
    if not len(onsets):
        raise RuntimeError("no avalanche started under the sequence")
    errors = unpaired_edges(onsets, out_edges)
    if errors:
        raise RuntimeError(f"{errors} out edges do not pair with avalanches "
                           f"({len(out_edges)} out edges, {len(onsets)} avalanches)")
    return len(out_edges), len(onsets)


def sequence(rate=SEQUENCE_RATE, length=SEQUENCE_LENGTH):
    """The seeded arrivals, rounded to the 0.1 ps of the PWL source."""
    arrivals = poisson_arrivals(rate, length, SEQUENCE_SEED, SEQUENCE_START)
    return np.round(arrivals * 1e13) / 1e13


def block_timing(corner):
    rc, k, comparator = timer_parameters(corner)
    sense, rearm, crossing = anode_parameters(corner)
    return ChannelTiming(sense, rc, k, comparator, rearm, crossing)


def model_timing(corner, timing):
    """The timing as the model reads it back from the corner's parameter file."""
    path = corner.folder / "model_parameters.toml"
    write_parameters(path, corner.name, timing, f"quaspad model parameters at {corner.name}, written by bench/model_bench.py")
    _, timing = read_parameters(path)
    return timing


def main():
    started = time.monotonic()
    corner = Corner(os.environ)
    arrivals = sequence()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        measured = pool.submit(block_timing, corner)
        channel = pool.submit(transistor_count, corner, corner.folder / "sequence", arrivals)
        timing = model_timing(corner, measured.result())
        out_edges, avalanches = channel.result()

    model_count = len(count(arrivals, timing))

    print(f"sense_delay_ns = {timing.sense_delay * 1e9:.4f}")
    print(f"rc_ns = {timing.rc * 1e9:.4f}")
    print(f"tap_ratio = {timing.k:.5f}")
    print(f"ramp_ns = {timing.ramp * 1e9:.4f}")
    print(f"comparator_delay_ns = {timing.comparator_delay * 1e9:.4f}")
    print(f"rearm_ns = {timing.rearm_time * 1e9:.4f}")
    print(f"crossing_ns = {timing.crossing_time * 1e9:.4f}")
    print(f"model_dead_time_ns = {timing.dead_time * 1e9:.4f}")
    print(f"model_count = {model_count}")
    print(f"transistor_count = {out_edges}")
    print(f"avalanches = {avalanches}")
    print(f"count_error_pct = {100 * abs(model_count - out_edges) / out_edges:.4f}")
    print(f"unnamed_wire_ff = {unnamed_wire(corner.capacitance) * 1e15:.1f}")
    print(f"wall_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
