"""Known answers for the model bench's waveform, netlist and simulator handling."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = """* two cells
.subckt quaspad_channel anode out vq vdd vss
X0 out xtimer_ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 xtimer_ramp vss 2.5f
C1 xtimer_ramp anode 0.5f
C2 anode vss 10f
C3 net_12_3 vss 1f
C4 xsense_first vss 1f
.ends
.subckt other a b
C0 a b 100f
.ends
"""


# edges

def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert bench.crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert bench.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_first_crossing_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert bench.first_crossing(time, values, 0.5, after=1.0) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        bench.first_crossing(time, values, 0.5, after=3.0)
    with pytest.raises(ValueError):
        bench.first_crossing(time, values, 2.0)


def test_crossings_refuse_bad_waveforms():
    with pytest.raises(ValueError):
        bench.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(ValueError):
        bench.crossings([1.0, 0.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        bench.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_edges_pair_with_their_avalanches():
    onsets = [10.0, 50.0, 90.0]
    assert bench.unpaired_edges(onsets, [11.0, 51.0, 91.0]) == 0
    assert bench.unpaired_edges(onsets, [11.0, 91.0]) == 1
    assert bench.unpaired_edges(onsets, [11.0, 12.0, 51.0, 91.0]) == 1
    assert bench.unpaired_edges(onsets, [5.0, 11.0, 51.0]) == 2
    assert bench.unpaired_edges([], [5.0]) == 1


# ngspice output

def test_waveform_file_is_read_by_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 6\n 2e-9 3 2e-9 7\n")
    time, wave = bench.read_waveforms(path, ["first", "second"])
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert wave["first"] == pytest.approx([1, 2, 3])
    assert wave["second"] == pytest.approx([5, 6, 7])


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 5\n 1e-9 2 1e-9 six\n")
    with pytest.raises(ValueError):
        bench.read_waveforms(path, ["first", "second"])


def test_waveform_file_with_other_vectors_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(ValueError):
        bench.read_waveforms(path, ["first", "second"])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_waveforms(tmp_path / "wave.txt", ["first"])


def test_simulation_writes_its_vectors(tmp_path):
    deck = "* divider\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nr2 b 0 3k\n.tran 10p 1n\n.control\nrun\nwrdata out.txt v(b)\n.endc\n.end\n"
    time, wave = bench.simulate(tmp_path / "run", deck, "out.txt", ["b"])
    assert wave["b"][-1] == pytest.approx(0.75, rel=1e-3)


def test_simulator_error_fails(tmp_path):
    deck = "* unknown cell\nx1 a 0 nocell\nr1 a 0 1k\n.tran 10p 1n\n.control\nrun\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        bench.simulate(tmp_path / "run", deck, "out.txt", ["a"])


def test_simulation_without_output_fails(tmp_path):
    deck = "* no output\nv1 a 0 1\nr1 a 0 1k\n.tran 10p 1n\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(FileNotFoundError):
        bench.simulate(tmp_path / "run", deck, "out.txt", ["a"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a 0 nocell", "doAnalyses: TRAN:  Timestep too small",
                                  "ngspice.exe: simulation(s) aborted"])
def test_simulator_error_lines_are_found(line):
    assert bench.SIMULATOR_ERROR.search(f"Circuit: deck\n{line}\n")


# timer ramp

def test_ramp_fit_of_an_rc_charge():
    time = np.linspace(0, 40e-9, 400)
    ramp = np.where(time > 5e-9, 1.6 * (1 - np.exp(-(time - 5e-9) / 45e-9)), 0.0)
    rc, final, start = bench.fit_ramp(time, ramp, 6e-9, 35e-9)
    assert rc == pytest.approx(45e-9, rel=1e-4)
    assert final == pytest.approx(1.6, rel=1e-4)
    assert start == pytest.approx(5e-9, abs=1e-12)


def test_ramp_fit_refuses_a_falling_ramp():
    time = np.linspace(0, 40e-9, 400)
    with pytest.raises(ValueError):
        bench.fit_ramp(time, 1.6 * np.exp(-time / 45e-9), 6e-9, 35e-9)


def test_ramp_fit_refuses_a_step():
    time = np.linspace(0, 40e-9, 400)
    with pytest.raises(ValueError):
        bench.fit_ramp(time, np.where(time > 20e-9, 1.0, 0.1), 6e-9, 35e-9)


# extracted netlist

@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1.2P", 1.2e-12), ("3meg", 3e6), ("4e-15", 4e-15),
                                         ("10fF", 10e-15), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        bench.spice_number("two")


def test_net_capacitance_adds_every_capacitor_of_the_cell():
    totals = bench.net_capacitance(NETLIST, "quaspad_channel")
    assert totals["xtimer_ramp"] == pytest.approx(3e-15)
    assert totals["anode"] == pytest.approx(10.5e-15)
    assert "a" not in totals


def test_net_capacitance_needs_the_cell_and_its_capacitors():
    with pytest.raises(ValueError):
        bench.net_capacitance(NETLIST, "quaspad_timer")
    with pytest.raises(ValueError):
        bench.net_capacitance(".subckt quaspad_channel a b\nr1 a b 1k\n.ends\n", "quaspad_channel")
    with pytest.raises(ValueError):
        bench.net_capacitance(".subckt quaspad_channel a b\nc1 a b\n.ends\n", "quaspad_channel")


def test_wire_loads_land_on_the_block_nodes(tmp_path):
    block = tmp_path / "timer.spice"
    block.write_text(".subckt quaspad_timer hold timeout vdd vss\nr1 hold ramp vss res l=1\nc1 ramp vss 1p\n.ends\n")
    totals = bench.net_capacitance(NETLIST, "quaspad_channel")
    cards, left_out = bench.wire_loads(totals, {"xtimer": block}, {"anode": "anode"}, prefix="xchannel.")
    assert cards == ["cwire_0 anode 0 1.05e-14", "cwire_1 xchannel.xtimer.ramp 0 3e-15"]
    assert left_out == ["xsense_first"]


# photons

def test_photon_pulses_merge_only_when_they_overlap():
    source = bench.photon_source(np.array([10e-9, 10.1e-9, 30e-9]))
    points = source.split("pwl(")[1].rstrip(")").replace("+", " ").split()
    times = [float(point.rstrip("n")) for point in points[0::2]]
    assert len(times) == 1 + 2 * 4
    assert times[1] == pytest.approx(10.0)
    assert times[4] == pytest.approx(10.1 + 0.14)
    assert times[5] == pytest.approx(30.0)


def test_photon_before_the_first_edge_fails():
    with pytest.raises(ValueError):
        bench.photon_source(np.array([0.0, 10e-9]))


# corner settings

def test_corner_needs_the_signoff_settings():
    with pytest.raises(RuntimeError):
        bench.Corner({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(RuntimeError):
        bench.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "one", "SIGNOFF_VQ": "3.3", "SIGNOFF_VEX": "3.0",
                      "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "."})


def test_sequence_is_the_seeded_one():
    arrivals = bench.sequence()
    assert len(arrivals) == 200
    assert arrivals[0] > bench.SEQUENCE_START
    assert np.array_equal(arrivals, bench.sequence())
    assert 5e6 < len(arrivals) / (arrivals[-1] - bench.SEQUENCE_START) < 20e6
    assert math.isclose(arrivals[0] * 1e13, round(arrivals[0] * 1e13), abs_tol=1e-6)


# block figures

def step(time, at, high, edge=50e-12):
    return high * np.clip((time - at) / edge, 0, 1)


def timer_waves(tap_delay):
    """Hold at 5 ns, an R·C of 45 ns toward 1.8 V from 5.2 ns, the tap rising to 0.9 V in 1 ns after
    tap_delay, timeout 1.5 ns after the trip."""
    time = np.linspace(0, 80e-9, 8001)
    ramp = np.where(time > 5.2e-9, 1.8 * (1 - np.exp(-(time - 5.2e-9) / 45e-9)), 0.0)
    tap = 0.9 * np.clip((time - 5.2e-9 - tap_delay) / 1e-9, 0, 1)
    trip = 5.2e-9 + 45e-9 * math.log(2)
    return time, {"hold": step(time, 5e-9, 1.8), "timeout": step(time, trip + 1.5e-9, 1.8), "ramp": ramp, "tap": tap}


def test_timer_figures_of_a_known_ramp():
    time, wave = timer_waves(tap_delay=0.0)
    rc, k, comparator = bench.timer_figures(time, wave, 1.8)
    assert rc == pytest.approx(45e-9, rel=1e-3)
    assert k == pytest.approx(0.5, rel=1e-3)
    assert comparator == pytest.approx(0.2e-9 + 1.5e-9 + 25e-12, abs=0.05e-9)


def test_timer_figures_skip_the_ramp_leading_the_tap_at_the_start():
    # with the tap later than the ramp, ramp - tap also rises through zero just after hold
    time, wave = timer_waves(tap_delay=1e-9)
    assert len(bench.crossings(time, wave["ramp"] - wave["tap"], 0.0)) == 2
    rc, k, _ = bench.timer_figures(time, wave, 1.8)
    assert rc == pytest.approx(45e-9, rel=1e-3)
    assert k == pytest.approx(0.5, rel=1e-3)


def test_timer_without_a_trip_fails():
    time, wave = timer_waves(tap_delay=0.0)
    wave["timeout"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        bench.timer_figures(time, wave, 1.8)


def anode_waves(crossing_at):
    """Onset at 5 ns, hold at 7 ns, timeout at 40 ns, rearm from 41 to 42 ns, the anode falling at crossing_at."""
    time = np.linspace(0, 80e-9, 16001)
    anode = 3.0 - step(time, crossing_at - 0.1e-9, 3.0, edge=0.2e-9)
    return time, {"monitor": step(time, 5e-9, 1.0), "hold": step(time, 7e-9, 1.8), "timeout": step(time, 40e-9, 1.8),
                  "rearm": step(time, 41e-9, 3.3) - step(time, 42e-9, 3.3), "anode": anode}


def test_anode_figures_of_known_edges():
    time, wave = anode_waves(crossing_at=41.5e-9)
    sense, rearm, crossing = bench.anode_figures(time, wave, 1.8, 3.3, 3.0)
    # each edge is crossed partway along its 50 ps
    assert sense == pytest.approx(7.025e-9 - 5.005e-9, abs=1e-12)
    assert rearm == pytest.approx(42.025e-9 - 40.025e-9, abs=1e-12)
    # V_EX - RD·I_L = 2.5 V, a sixth of the way down the anode's 0.2 ns fall
    assert crossing == pytest.approx(41.4e-9 + 0.2e-9 / 6 - 40.025e-9, abs=1e-12)


def test_anode_crossing_outside_rearm_fails():
    time, wave = anode_waves(crossing_at=43e-9)
    with pytest.raises(ValueError):
        bench.anode_figures(time, wave, 1.8, 3.3, 3.0)


# latch starts on the extraction

def test_extracted_supplies_start_both_latches_when_named():
    text = bench.supplies_text({"quench_n": 1e-15, "xcontrol_recovery_n": 1e-15})
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert line.split()[1:] == ["v(xchannel.quench_n)={vq}", "v(xchannel.xcontrol_recovery_n)={vq}"]


def test_extracted_supplies_drop_an_unnamed_latch_node():
    text = bench.supplies_text({"quench_n": 1e-15, "net_4_5": 1e-15})
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert line.split()[1:] == ["v(xchannel.quench_n)={vq}"]


def test_extraction_without_the_busy_latch_fails():
    with pytest.raises(ValueError):
        bench.supplies_text({"xcontrol_recovery_n": 1e-15})


def test_schematic_supplies_are_the_rig_own():
    assert "v(xchannel.xcontrol.recovery_n)" in bench.supplies_text()


def test_unnamed_wire_is_the_sum_of_the_unnamed_nets():
    totals = bench.net_capacitance(NETLIST, "quaspad_channel")
    assert bench.unnamed_wire(totals) == pytest.approx(1e-15)
