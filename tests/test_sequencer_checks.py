"""Tests of the sequencer's edge and cycle measurements"""

import numpy as np
import pytest

import sequencer_checks
from sequencer_checks import describe, edges
from spicedata import MeasureError

SUPPLY = 1.8
PERIOD = 20e-9
STOP = 3.6e-6
TIME = np.arange(0, STOP + 0.05e-9, 0.1e-9)


def wave(transitions, start=0.0):
    """A logic wave with 200 ps ramps at the given (time, level) transitions."""
    values = np.full_like(TIME, start * SUPPLY)
    level = start
    for at, new in transitions:
        ramp = np.clip((TIME - at) / 0.2e-9, 0, 1)
        values = np.where(TIME >= at, (level + (new - level) * ramp) * SUPPLY, values)
        level = new
    return values


def clock_edge(number):
    return 10e-9 + number * PERIOD


def run_trace(busy_cycles=48, tload_delay=16, tload_cycles=16, passed=1, start=1.0e-6, reset=None, undefined=None):
    """Sequencer outputs for one start, as the RTL should give them, with optional changes."""
    delay = 0.6e-9
    first = int(np.ceil((start - 10e-9) / PERIOD))
    rise = clock_edge(first + 2) + delay
    fall = clock_edge(first + 2 + busy_cycles) + delay
    load_on = clock_edge(first + 2 + tload_delay) + delay
    load_off = clock_edge(first + 2 + tload_delay + tload_cycles) + delay
    clock = []
    for number in range(int(STOP / PERIOD)):
        clock += [(clock_edge(number), 1), (clock_edge(number) + PERIOD / 2, 0)]
    reset_edges = [(100e-9, 1)]
    busy = [(rise, 1), (fall, 0)]
    tload = [(load_on, 1), (load_off, 0)]
    done = [(fall, 1)]
    pass_edges = [(fall, 1)] if passed else []
    if reset is not None:
        reset_edges += [(reset, 0), (reset + 100e-9, 1)]
        busy = [(rise, 1), (reset + delay, 0)]
        tload = [(load_on, 1), (reset + delay, 0)] if load_on < reset else []
        done, pass_edges = [], []
    trace = {
        "clk": wave(clock),
        "start": wave([(start, 1), (start + 100e-9, 0)]),
        "rst_n": wave(reset_edges),
        "busy": wave(busy),
        "done": wave(done),
        "pass": wave(pass_edges),
        "tload": wave(tload),
        "uv": wave([]),
        "ov": wave([]),
        "vout": np.full_like(TIME, 1.8),
        "vccd": np.full_like(TIME, SUPPLY),
    }
    if undefined is not None:
        trace["done"] = np.where(TIME > undefined, 0.5 * SUPPLY, trace["done"])
    return trace


def test_edges_are_timed_at_half_the_supply():
    found = edges(TIME, wave([(100e-9, 1), (300e-9, 0)]), SUPPLY)
    assert [rising for _, rising in found] == [True, False]
    assert found[0][0] == pytest.approx(100.1e-9, abs=1e-12)
    assert found[1][0] == pytest.approx(300.1e-9, abs=1e-12)


def test_glitch_inside_the_band_is_no_edge():
    values = np.where((TIME > 50e-9) & (TIME < 51e-9), 1.0, 0.0)
    assert edges(TIME, values, SUPPLY) == []
    values = np.where((TIME > 50e-9) & (TIME < 51e-9), 1.5, 0.0)
    assert [rising for _, rising in edges(TIME, values, SUPPLY)] == [True, False]


def test_cycles_count_rises_in_a_half_open_window():
    rises = [10e-9, 30e-9, 50e-9]
    assert sequencer_checks.cycles(rises, 10e-9, 50e-9) == 2
    assert sequencer_checks.cycles(rises, 9e-9, 50e-9) == 3
    assert sequencer_checks.cycles(rises, 50e-9, 60e-9) == 0


def test_working_run_figures():
    figures = describe(TIME, run_trace(), SUPPLY)
    assert figures["busy_pulses"] == 1
    assert figures["run1_start_cycles"] == 3
    assert figures["run1_busy_cycles"] == 48
    assert figures["run1_tload_delay_cycles"] == 16
    assert figures["run1_tload_cycles"] == 16
    assert figures["run1_done"] == 1
    assert figures["run1_pass"] == 1
    assert figures["run1_cut_by_reset"] == 0
    assert figures["undefined_samples"] == 0
    assert figures["reset_outputs_high"] == 0


@pytest.mark.parametrize("busy, delay, load", [(24, 16, 16), (96, 16, 16), (48, 32, 8), (48, 8, 32)])
def test_wrong_counts_are_read_as_they_are(busy, delay, load):
    figures = describe(TIME, run_trace(busy_cycles=busy, tload_delay=delay, tload_cycles=load), SUPPLY)
    assert (figures["run1_busy_cycles"], figures["run1_tload_delay_cycles"], figures["run1_tload_cycles"]) == (busy, delay, load)


def test_failed_run_reads_pass_low():
    assert describe(TIME, run_trace(passed=0), SUPPLY)["run1_pass"] == 0


def test_reset_in_run_clears_the_outputs_at_once():
    figures = describe(TIME, run_trace(reset=1.5e-6), SUPPLY)
    assert figures["run1_cut_by_reset"] == 1
    assert figures["reset1_clear_cycles"] == 0
    assert figures["reset1_outputs_high"] == 0
    assert "run1_done" in figures and figures["run1_done"] == 0


def test_reset_that_leaves_busy_high_is_caught():
    trace = run_trace()
    trace["rst_n"] = wave([(100e-9, 1), (1.5e-6, 0), (1.6e-6, 1)])
    figures = describe(TIME, trace, SUPPLY)
    assert figures["reset1_clear_cycles"] > 0
    assert figures["reset1_outputs_high"] >= 2


def test_undefined_output_is_counted():
    assert describe(TIME, run_trace(undefined=2.2e-6), SUPPLY)["undefined_samples"] > 0


def test_compare_fails_missing_and_wrong_figures():
    assert sequencer_checks.compare({"a": 1, "b": 2}, {"a": 1}) == []
    assert sequencer_checks.compare({"a": 1}, {"a": 2, "b": 0}) == [("a", 1, 2), ("b", None, 0)]


def test_stopped_clock_or_reset_never_released_fails():
    trace = run_trace()
    trace["clk"] = wave([])
    with pytest.raises(MeasureError):
        describe(TIME, trace, SUPPLY)
    trace = run_trace()
    trace["rst_n"] = wave([])
    with pytest.raises(MeasureError):
        describe(TIME, trace, SUPPLY)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        sequencer_checks.read_trace(tmp_path / "none.dat")
    path = tmp_path / "short.dat"
    path.write_text("0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(MeasureError):
        sequencer_checks.read_trace(path)
