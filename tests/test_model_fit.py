"""Tests of the model fit: slew, loop, power laws, bias times, floor, window and wake ramp."""

import math

import numpy as np
import pytest

import model_fit
from spicedata import MeasureError


def slew_record(sink, gm_per_amp, coupling, control_time, cap_ratio=0.98, miller=5.1e-12):
    """Sense pin, node a and control gate as the model's own equations move them after two steps."""
    time = np.linspace(0, 140e-9, 14001)
    a_cap = miller * (1 / cap_ratio - 1)
    steps = [(20.5e-9, -0.01), (60.5e-9, -0.2)]
    sense = np.full_like(time, 1.79)
    node_a = np.full_like(time, 0.7)
    control = np.full_like(time, 0.6)
    for at, step in steps:
        after = time >= at
        sense[after] += step
        node_a[after] += cap_ratio * step
        control[after] += coupling * step * np.exp(-(time[after] - at) / control_time)
    for k, (at, step) in enumerate(steps):
        after = time >= at
        until = time < (steps[k + 1][0] if k + 1 < len(steps) else np.inf)
        inside = after & until
        offset = time[inside] - at
        previous = node_a[inside][0] - sense[inside][0]
        drift = model_fit.miller_drift(offset, step, sink, gm_per_amp, coupling, control_time,
                                       miller + a_cap)
        node_a[inside] = sense[inside] + previous + drift
    return time, sense, node_a, control


def test_slew_fit_recovers_its_own_parameters():
    time, sense, node_a, control = slew_record(16e-6, 6.0, 0.75, 20e-9)
    fitted = model_fit.slew_response(time, sense, node_a, control, 20.5e-9, 60.5e-9)
    assert fitted["control_coupling"] == pytest.approx(0.75, abs=0.02)
    assert fitted["control_time"] == pytest.approx(20e-9, rel=0.1)
    assert fitted["control_sink"] == pytest.approx(16e-6, rel=0.15)
    assert fitted["control_gm_per_amp"] == pytest.approx(6.0, rel=0.15)


def test_slew_fit_tells_a_doubled_sink():
    time, sense, node_a, control = slew_record(32e-6, 6.0, 0.75, 20e-9)
    fitted = model_fit.slew_response(time, sense, node_a, control, 20.5e-9, 60.5e-9)
    assert fitted["control_sink"] == pytest.approx(32e-6, rel=0.15)


def test_slew_fit_rejects_an_upward_step():
    time, sense, node_a, control = slew_record(16e-6, 6.0, 0.75, 20e-9)
    with pytest.raises(MeasureError, match="not down"):
        model_fit.slew_response(time, 2 * sense[0] - sense, node_a, control, 20.5e-9, 60.5e-9)


def test_control_law_has_unit_value_and_slope():
    assert model_fit.control_law(0.0) == pytest.approx(1.0, abs=1e-6)
    slope = (model_fit.control_law(1e-4) - model_fit.control_law(-1e-4)) / 2e-4
    assert slope == pytest.approx(1.0, abs=1e-3)
    assert model_fit.control_law(-4.0) < 1e-3


def test_margin_fit_lands_on_the_crossing_and_margin():
    shape = (100e-6, 1e-7, 5.1e-12, 0.1e-12, 0.75, 20e-9)
    for crossing, margin in ((50e6, 60.0), (15e6, 75.0)):
        pass_gm, pole_time = model_fit.loop_from_margin(crossing, margin, *shape)
        ratio = model_fit.loop_ratio(crossing, pass_gm, pole_time, *shape)
        assert abs(ratio) == pytest.approx(1.0, rel=1e-6)
        assert 180 + math.degrees(np.angle(ratio)) == pytest.approx(margin, abs=0.01)


def test_margin_fit_doubles_the_gain_with_the_crossing():
    shape = (10e-6, 1e-9, 5.1e-12, 0.0)
    low, _ = model_fit.loop_from_margin(20e6, 89.0, *shape)
    high, _ = model_fit.loop_from_margin(40e6, 89.0, *shape)
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_margin_fit_rejects_a_nonsense_margin():
    with pytest.raises(MeasureError):
        model_fit.loop_from_margin(50e6, -5.0, 100e-6, 1e-7, 5.1e-12, 0.0)


def test_power_exponent_reads_a_square_root():
    assert model_fit.power_exponent(1.0, math.sqrt(10)) == pytest.approx(0.5)
    assert model_fit.power_exponent(math.sqrt(10), 1.0) == 0.0
    with pytest.raises(MeasureError):
        model_fit.power_exponent(0.0, 1.0)


def test_pole_exponent_reads_a_fitted_pair_and_holds_an_unfitted_pole():
    # pole time 4 times longer at ten times the load (0.5 and 5 mA): exponent ln 4 / ln 10
    assert model_fit.pole_exponent(1e-9, 4e-9) == pytest.approx(math.log(4) / math.log(10))
    assert model_fit.pole_exponent(4e-9, 1e-9) == pytest.approx(-math.log(4) / math.log(10))
    assert model_fit.pole_exponent(0.0, 1.8e-9) == 0.0
    assert model_fit.pole_exponent(1.8e-9, 0.0) == 0.0
    assert model_fit.pole_exponent(1e-12, 1e-6) == 0.0
    assert model_fit.pole_exponent(0.5e-9, 1.8e-9) == pytest.approx(math.log(3.6) / math.log(10))
    assert model_fit.pole_exponent(0.1e-9, 1.8e-9) == 0.0
    assert model_fit.pole_exponent(1e-9, 1e-7) == 0.0
    assert model_fit.pole_exponent(1e-6, 1e-9) == -2.0
    with pytest.raises(MeasureError):
        model_fit.pole_exponent(float("nan"), 1e-9)


def test_gate_offset_is_zero_at_the_reference_and_positive_below():
    assert model_fit.gate_offset(5e-3, 0.04, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert model_fit.gate_offset(0.5e-3, 0.04, 0.5) > 0
    # square law: I = Iref (1 + 0.5 gm u / Iref)^2
    u = model_fit.gate_offset(1.25e-3, 0.04, 0.5)
    assert 5e-3 * (1 - 0.5 * 0.04 * u / 5e-3) ** 2 == pytest.approx(1.25e-3, rel=1e-6)


def test_bias_times_invert_the_model():
    tau, charge = model_fit.bias_times(60e-9, 200e-9)
    assert tau == pytest.approx(20e-9)
    assert charge + tau * (1 - math.exp(-200e-9 / tau)) == pytest.approx(200e-9)
    with pytest.raises(MeasureError):
        model_fit.bias_times(600e-9, 10e-9)


def test_floor_is_where_the_output_falls_by_a_tenth():
    levels = np.arange(1.0, 30.0, 1.0)
    vout = np.where(levels < 12, 1.8, 1.8 - 0.1 * (levels - 12))
    assert model_fit.floor_current(levels, vout) == pytest.approx(13.8e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="beyond the sweep"):
        model_fit.floor_current(levels, np.full_like(levels, 1.8))


def window_figures(**changes):
    figures = {"ramp_v_per_s": 0.1e6, "uv_rise_v": 1.680, "uv_fall_v": 1.700, "ov_rise_v": 1.920,
               "ov_fall_v": 1.900, "uv_delay_s": 50e-9, "ov_delay_s": 50e-9, "wake_delay_s": 50e-9, "set_v": 1.8}
    figures.update(changes)
    return figures


def test_window_removes_the_ramp_delay():
    fitted = model_fit.window(window_figures())
    assert fitted["undervoltage_ratio"] == pytest.approx(1.690 / 1.8)
    assert fitted["overvoltage_ratio"] == pytest.approx(1.910 / 1.8)
    assert fitted["window_hysteresis"] == pytest.approx(0.01)
    assert fitted["flag_rise_time"] == pytest.approx(50e-9 / math.log(2))


def test_window_rejects_swapped_thresholds():
    with pytest.raises(MeasureError, match="out of order"):
        model_fit.window(window_figures(uv_rise_v=1.92, ov_rise_v=1.68))


def test_window_needs_every_figure():
    figures = window_figures()
    del figures["wake_delay_s"]
    with pytest.raises(MeasureError, match="wake_delay_s"):
        model_fit.window(figures)


def test_ramp_rate_of_a_known_ramp():
    time = np.linspace(0, 2e-6, 20001)
    vout = np.clip((time - 0.2e-6) * 6e6, 0, 1.8)
    assert model_fit.ramp_rate(time, vout) == pytest.approx(6e6, rel=1e-3)
    assert model_fit.ramp_rate(time, vout / 2) == pytest.approx(3e6, rel=1e-3)


def test_rise_after_ready():
    time = np.linspace(0, 2e-6, 20001)
    vout = np.clip((time - 0.3e-6) * 6e6, 0, 1.8)
    assert model_fit.rise_after(time, vout, 0.2e-6) == pytest.approx(0.1e-6 + 0.36 / 6e6, rel=1e-3)
    with pytest.raises(MeasureError, match="already above"):
        model_fit.rise_after(time, vout, 1.0e-6)
