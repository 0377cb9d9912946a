"""Tests of the driver-loop break and of the margin fold for leading loops."""

import numpy as np
import pytest

import loop_bench
import stability
from spicedata import MeasureError, need, read_figures

SCHEMATIC = """* cells
.subckt other vin gp e
XMf1 x e gp gp sky130_fd_pr__pfet_g5v0d10v5 w=42 l=0.5
.ends other
.subckt fvf_core vin vss vout
XMpass vout gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=360 l=0.5 nf=24
XMf1 x e gp gp sky130_fd_pr__pfet_g5v0d10v5 w=42 l=0.5 nf=3
XMf2 gp x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMn1 m1 e gp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends fvf_core
"""

# Magic writes fingers as separate devices, may swap drain and source, and continues long cards
EXTRACTED = """.subckt fvf_core vin vss vout
X0 x e gp gp sky130_fd_pr__pfet_g5v0d10v5 ad=2.7 pd=19.6 as=2.7 ps=19.6 w=14 l=0.5
X1 gp e x gp sky130_fd_pr__pfet_g5v0d10v5 ad=2.7
+ pd=19.6 as=2.7 ps=19.6 w=14 l=0.5
X2 gp x vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 gp vss 31.2f
.ends
"""


def cards_of(text, subcircuit="fvf_core"):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {subcircuit}"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


def test_schematic_follower_moves_to_the_break():
    edited, moved = loop_bench.break_driver_loop(SCHEMATIC)
    assert moved == 1
    core = cards_of(edited)
    assert "XMf1 x e gp_follower gp_follower sky130_fd_pr__pfet_g5v0d10v5 w=42 l=0.5 nf=3" in core
    assert any(card.startswith("XMf2 gp x vin vin") for card in core)
    assert any(card.startswith("XMpass vout gp vin vin") for card in core)
    assert any(card.startswith("XMn1 m1 e gp vss") for card in core)
    assert core[-3:] == ["Vbreak gp gp_follower dc 0 ac {vbrk_ac}", "Ibreak 0 gp_follower dc 0 ac {ibrk_ac}", ".ends fvf_core"]
    assert "XMf1 x e gp gp sky130_fd_pr__pfet_g5v0d10v5 w=42 l=0.5" in cards_of(edited, "other")


def test_extracted_fingers_move_whichever_side_is_the_source():
    edited, moved = loop_bench.break_driver_loop(EXTRACTED)
    assert moved == 2
    core = cards_of(edited)
    assert core[1].startswith("X0 x e gp_follower gp_follower ")
    assert core[2].startswith("X1 gp_follower e x gp_follower ")
    assert core[2].endswith("w=14 l=0.5")
    assert core[3].startswith("X2 gp x vin vin")
    assert "C0 gp vss 31.2f" in core


@pytest.mark.parametrize("netlist, message", [
    (SCHEMATIC.replace("XMf1 x e gp gp sky130_fd_pr__pfet_g5v0d10v5 w=42 l=0.5 nf=3", "XMf1 x e gq gq sky130_fd_pr__pfet_g5v0d10v5 w=42"), "no p-channel"),
    (SCHEMATIC.replace(".subckt fvf_core", ".subckt fvf_kern").replace(".ends fvf_core", ".ends fvf_kern"), "no subcircuit"),
    (SCHEMATIC.replace(".ends fvf_core\n", ""), "no .ends"),
    ("", "no subcircuit"),
])
def test_netlists_without_the_follower_fail(netlist, message):
    with pytest.raises(MeasureError, match=message):
        loop_bench.break_driver_loop(netlist)


FREQUENCY = np.logspace(3, 10, 561)


def leading_loop(margin_at_crossing, lead_turns):
    """A made-up ratio whose phase climbs by whole turns before a single crossing at 100 MHz."""
    decades = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(decades, [3, 8, 10], [2, 0, -2])
    phase = np.interp(decades, [3, 5, 8, 10], [0, 360 * lead_turns, 360 * lead_turns + margin_at_crossing - 180, -200])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margin", [30, 114])
@pytest.mark.parametrize("turns", [0, 1])
def test_a_lead_of_whole_turns_leaves_the_margin(margin, turns):
    measured, crossing = stability.phase_margin(FREQUENCY, leading_loop(margin, turns))
    assert measured == pytest.approx(margin, abs=0.5)
    assert crossing == pytest.approx(1e8, rel=0.02)


@pytest.mark.parametrize("margin, distance", [(180 + 120, 60), (180 + 190, 10), (-20, -20), (56, 56)])
def test_fold_gives_the_distance_from_minus_one(margin, distance):
    assert stability.fold_lead(margin) == pytest.approx(distance)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert loop_bench.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_ngspice_error_lines_are_caught():
    assert loop_bench.ERROR_LINE.search("Error: unknown subckt: xcore")
    assert loop_bench.ERROR_LINE.search("fatal error in parsing")
    assert not loop_bench.ERROR_LINE.search("Warning: Eta0 = -7.23487e-08 is negative.")


def band_pass(gain, low, high):
    return lambda f: gain * (1j * f / low) / ((1 + 1j * f / low) * (1 + 1j * f / high) ** 2)


def test_band_pass_margins_match_the_analytic_crossings():
    from scipy.optimize import brentq
    loop = band_pass(4.0, 1e6, 1e8)
    margins = stability.band_margins(FREQUENCY, loop(FREQUENCY))
    peak = FREQUENCY[np.argmax(abs(loop(FREQUENCY)))]
    expected = []
    for lower, upper in ((1e3, peak), (peak, 1e10)):
        crossing = brentq(lambda f: abs(loop(f)) - 1, lower, upper, xtol=1e-3)
        expected.append((180 - abs(np.degrees(np.angle(loop(crossing)))), crossing))
    assert len(margins) == 2
    for (margin, crossing), (want, want_crossing) in zip(margins, expected):
        assert margin == pytest.approx(want, abs=0.5)
        assert crossing == pytest.approx(want_crossing, rel=0.02)
    assert min(margins)[0] == pytest.approx(min(expected)[0], abs=0.5)


def band_loop(rising_margin, falling_margin):
    """A made-up band-pass ratio with the given distances from -1 at its two crossings."""
    decades = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(decades, [3, 7, 7.5, 8, 10], [-2, 0, 0.3, 0, -2])
    phase = np.interp(decades, [3, 7, 8, 10], [90, rising_margin - 180, falling_margin - 180, -270])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("rising, falling", [(30, 80), (80, 30)])
def test_band_pass_worst_crossing_in_either_order(rising, falling):
    margins = stability.band_margins(FREQUENCY, band_loop(rising, falling))
    assert [round(m) for m, _ in margins] == [rising, falling]
    worst, crossing = min(margins)
    assert worst == pytest.approx(min(rising, falling), abs=0.5)
    assert crossing == pytest.approx(1e7 if rising < falling else 1e8, rel=0.02)


def test_band_pass_below_unity_has_no_crossing():
    assert stability.band_margins(FREQUENCY, band_pass(0.5, 1e6, 1e8)(FREQUENCY)) == []


def test_open_ratio_below_unity_at_low_frequency_uses_its_crossings():
    loop = band_loop(35, 70)
    assert [round(m) for m, _ in loop_bench.open_margins(FREQUENCY, loop)] == [35, 70]


def test_open_ratio_above_unity_uses_the_low_pass_margin():
    loop = 10.0 / (1 + 1j * FREQUENCY / 1e6) / (1 + 1j * FREQUENCY / 1e7)
    margin, crossing = loop_bench.open_margins(FREQUENCY, loop)[0]
    assert margin == pytest.approx(59.28, abs=0.3)
    assert crossing == pytest.approx(7.815e6, rel=0.02)


def test_driver_ratio_below_unity_everywhere_has_no_crossing():
    weak = band_pass(0.5, 1e6, 1e8)(FREQUENCY)
    opened = loop_bench.open_margins(FREQUENCY, weak)
    closed = stability.band_margins(FREQUENCY, weak)
    assert loop_bench.driver_margin(opened, closed) == (180.0, None)


@pytest.mark.parametrize("first, second", [((40.0, 1e8), (70.0, 2e6)), ((70.0, 2e6), (40.0, 1e8))])
def test_driver_margin_takes_the_worst_of_both_runs_in_either_order(first, second):
    assert loop_bench.driver_margin([first], [second]) == (40.0, 1e8)



def test_printed_figure_is_read(tmp_path):
    log = tmp_path / "outer.log"
    log.write_text("vout_op_light = 1.80\nready_op_light = 3.3\ndriver_sink_light_v = 4.9106e-01\n")
    assert need(read_figures(log), ["driver_sink_light_v"])[0] == pytest.approx(0.49106)
    assert need(read_figures(log), ["vout_op_light"])[0] == pytest.approx(1.80)


@pytest.mark.parametrize("text", [
    "vout_op_light = 1.80\n",
    "driver_sink_light_v = nan-ish\n",
    "driver_sink_light_v = nan\n",
    "",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "outer.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        need(read_figures(log), ["driver_sink_light_v"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "outer.log")
