"""Tests of the model's record figures: undershoot error, wake times, extremes and ringing."""

import numpy as np
import pytest

import model_figures
from spicedata import MeasureError

TIME = np.linspace(0, 6e-6, 60001)


def enables(*spans):
    """An enable at 1.8 V during each (rise, fall) span."""
    wave = np.zeros_like(TIME)
    for rise, fall in spans:
        wave[(TIME >= rise) & (TIME < fall)] = 1.8
    return wave


def wake(spans, taus, level=1.8):
    """An output that rises from zero after each enable with its own time constant."""
    wave = np.zeros_like(TIME)
    for (rise, fall), tau in zip(spans, taus):
        inside = (TIME >= rise) & (TIME < fall)
        wave[inside] = level * (1 - np.exp(-(TIME[inside] - rise) / tau))
    return wave


def test_error_is_relative_to_the_transistors():
    assert model_figures.error_pct(210.0, 200.0) == pytest.approx(5.0)
    assert model_figures.error_pct(190.0, 200.0) == pytest.approx(5.0)
    assert model_figures.error_pct(200.0, 100.0) == pytest.approx(100.0)


def test_error_needs_a_positive_reference():
    with pytest.raises(MeasureError, match="positive"):
        model_figures.error_pct(10.0, 0.0)
    with pytest.raises(MeasureError, match="finite"):
        model_figures.error_pct(float("nan"), 10.0)


def test_edges_are_interpolated_and_sorted_by_direction():
    rises, falls = model_figures.edges(TIME, enables((1e-6, 2e-6), (3e-6, 4e-6)), 0.9)
    assert rises == pytest.approx([1e-6 - 0.5e-10, 3e-6 - 0.5e-10], abs=1e-10)
    assert falls == pytest.approx([2e-6 - 0.5e-10, 4e-6 - 0.5e-10], abs=1e-10)


def test_wake_time_is_tau_log_fifty_for_two_percent():
    spans = [(0.5e-6, 2.5e-6), (3e-6, 5.9e-6)]
    times = model_figures.wake_times(TIME, enables(*spans), wake(spans, [100e-9, 200e-9]), 0.9)
    assert times[0] == pytest.approx(100e-9 * np.log(50), rel=0.02)
    assert times[1] == pytest.approx(200e-9 * np.log(50), rel=0.02)


def test_worst_wake_is_found_in_either_order():
    spans = [(0.5e-6, 2.5e-6), (3e-6, 5.9e-6)]
    first = model_figures.wake_times(TIME, enables(*spans), wake(spans, [200e-9, 100e-9]), 0.9)
    second = model_figures.wake_times(TIME, enables(*spans), wake(spans, [100e-9, 200e-9]), 0.9)
    assert max(first) == pytest.approx(max(second), rel=5e-3)
    assert np.argmax(first) == 0 and np.argmax(second) == 1


def test_an_output_that_never_settles_fails():
    spans = [(0.5e-6, 1.0e-6)]
    with pytest.raises(MeasureError):
        model_figures.wake_times(TIME, enables(*spans), wake(spans, [400e-9]), 0.9)


def test_no_enable_fails():
    with pytest.raises(MeasureError, match="never rises"):
        model_figures.wake_times(TIME, np.zeros_like(TIME), np.zeros_like(TIME), 0.9)


def test_extremes_stay_inside_the_window():
    wave = 1.8 + 0.1 * np.sin(2 * np.pi * 1e6 * TIME)
    wave[TIME > 5e-6] = 2.5
    lowest, highest = model_figures.extremes(TIME, wave, 1e-6, 4e-6)
    assert lowest == pytest.approx(1.7, abs=1e-4)
    assert highest == pytest.approx(1.9, abs=1e-4)


def clocked(ring=0.0):
    """A triangle ripple that turns at each clock edge, with an optional ring at five times the clock."""
    period = 20e-9
    phase = (TIME % period) / period
    wave = 1.8 + 0.05 * (np.abs(2 * phase - 1) * 2 - 1)
    return wave + ring * np.sin(2 * np.pi * 5 / period * TIME), period


def test_clean_ripple_does_not_ring():
    wave, period = clocked()
    assert model_figures.ringing(TIME, wave, 1e-6, 5e-6, period, 0.018) == 0


def test_ringing_counts_the_extra_swings():
    wave, period = clocked(ring=0.2)
    assert model_figures.ringing(TIME, wave, 1e-6, 5e-6, period, 0.018) > 1


def test_ringing_inside_the_band_counts_for_nothing():
    wave, period = clocked(ring=0.005)
    assert model_figures.ringing(TIME, wave, 1e-6, 5e-6, period, 0.018) == 0


def test_ringing_window_outside_the_record_fails():
    wave, period = clocked()
    with pytest.raises(MeasureError, match="does not fit"):
        model_figures.ringing(TIME, wave, 1e-6, 7e-6, period, 0.018)
