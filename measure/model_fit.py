"""Parameters of the regulator's Verilog-A model from block simulations of its transistors."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError  # noqa: E402

LOAD_CAP = 100e-12
MILLER_CAP = 5.1e-12
LIGHT_LOAD = 0.5e-3
HEAVY_LOAD = 5e-3


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return float(value)


def smooth_ramp(x, width=0.05):
    """Zero below, x above, with a knee of the given width, as the model writes it."""
    return x + width * math.log1p(math.exp(-x / width)) if x > 0 else width * math.log1p(math.exp(x / width))


def control_law(x):
    """Control-device current over its idle current, against gm/I times the output error.

    It is the square law, with unit value and unit slope at zero, and it turns off smoothly where
    the error reaches two over gm/I.
    """
    return smooth_ramp(1 + 0.5 * x) ** 2


def miller_drift(times, step, sink, gm_per_amp, coupling, control_time, cap):
    """Change of node a against the sense pin after a step of the pin, in the model's equations.

    The control gate follows the step by the coupling share and relaxes back with the control time,
    so the control device sees the step times (1 - coupling * exp(-t / control_time)).
    """
    times = np.asarray(times, dtype=float)
    grid = np.linspace(0, times[-1], 2001)
    drive = gm_per_amp * step * (1 - coupling * np.exp(-grid / control_time))
    rate = sink * (np.array([control_law(x) for x in drive]) - 1) / cap
    integral = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(grid))])
    return np.interp(times, grid, integral)


def slew_response(time, sense, node_a, control, small_at, large_at, miller_cap=MILLER_CAP, span=38e-9, long_span=75e-9):
    """Node a's capacitance, the control gate's coupling and relaxation, the sink and gm/I.

    The sense pin steps down twice, a little and then a lot, with the loop open. The first ns after
    each step gives the capacitive parts, and the model's equations are then fitted to node a's
    drift against the pin over the next span after the small step and the long span after the large one.
    """
    time = np.asarray(time, dtype=float)
    if not (time[0] < small_at < large_at - span and large_at + long_span < time[-1]):
        raise MeasureError(f"the steps at {small_at:.4g} and {large_at:.4g} s do not fit the record")

    def at(wave, when):
        return float(np.interp(when, time, wave))

    # capacitive parts of the large step
    before, after = large_at - 1e-9, large_at + 0.5e-9
    step = at(sense, after) - at(sense, before)
    if step > -0.05:
        raise MeasureError(f"the large step moved the sense pin by {step:.4g} V, not down by more than 50 mV")
    coupling = (at(control, after) - at(control, before)) / step
    ratio = (at(node_a, after) - at(node_a, before)) / step
    if not 0 <= coupling < 1:
        raise MeasureError(f"the control gate followed the sense pin by {coupling:.3g}, outside 0 to 1")
    a_cap = node_a_cap(ratio, miller_cap)

    # relaxation of the control gate to 1/e of its jump
    bottom = at(control, after)
    target = bottom + (1 - math.exp(-1)) * (at(control, before) - bottom)
    late = (time > after) & (time < large_at + span)
    recovered = np.nonzero(late & (control >= target))[0]
    if len(recovered) == 0:
        raise MeasureError(f"the control gate did not recover within {span * 1e9:.0f} ns of the large step")
    control_time = time[recovered[0]] - (large_at - 0.25e-9)

    # fit the sink and gm/I to both drifts
    cases = []
    for when, length in ((small_at, span), (large_at, long_span)):
        start = when + 0.5e-9
        pin = at(sense, start) - at(sense, when - 1e-9)
        times = np.linspace(0, length, 41)
        drift = np.interp(start + times, time, np.asarray(node_a) - np.asarray(sense)) - (at(node_a, start) - at(sense, start))
        cases.append((times, pin, drift))
    if not cases[0][1] < 0:
        raise MeasureError(f"the small step moved the sense pin by {cases[0][1]:.4g} V, not down")

    def residuals(values):
        sink, gm_per_amp = np.exp(values)
        errors = []
        for times, pin, drift in cases:
            scale = max(np.max(np.abs(drift)), 1e-6)
            errors.append((miller_drift(times, pin, sink, gm_per_amp, coupling, control_time, miller_cap + a_cap) - drift) / scale)
        return np.concatenate(errors)

    best = least_squares(residuals, np.log([10e-6, 8.0]), bounds=(np.log([0.1e-6, 0.5]), np.log([1e-3, 100.0])))
    if not best.success:
        raise MeasureError(f"the slew fit did not converge: {best.message}")
    sink, gm_per_amp = np.exp(best.x)
    misfit = float(np.sqrt(np.mean(best.fun ** 2)))
    if misfit > 0.2:
        raise MeasureError(f"the model's node a misses the transistors' drift by {misfit:.0%} of its size")
    return {"node_a_cap": a_cap, "control_coupling": coupling, "control_time": control_time,
            "control_sink": float(sink), "control_gm_per_amp": float(gm_per_amp), "slew_misfit": misfit}


def node_a_cap(coupling_ratio, miller_cap=MILLER_CAP):
    """Capacitance from node a to ground that divides a fast step on the sense pin by the coupling ratio."""
    finite("coupling_ratio", coupling_ratio)
    if not 0.2 < coupling_ratio <= 1.05:
        raise MeasureError(f"node a followed the sense pin by {coupling_ratio:.3g}, outside 0.2 to 1.05")
    return max(miller_cap * (1 / min(coupling_ratio, 1.0) - 1), 0.0)


def loop_ratio(frequency, pass_gm, pole_time, zero_gm, conductance, miller_cap, a_cap, coupling=0.0,
               control_time=1e-9, load_cap=LOAD_CAP):
    """The model's return ratio at the output, for the small-signal parts of its equations."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    control = zero_gm * (1 - coupling * s * control_time / (1 + s * control_time))
    node_a = (control + s * miller_cap) / (s * (miller_cap + a_cap) + conductance)
    return pass_gm * node_a / (1 + s * pole_time) / (s * load_cap)


def loop_from_margin(crossing, margin, zero_gm, conductance, miller_cap, a_cap, coupling=0.0, control_time=1e-9,
                     load_cap=LOAD_CAP):
    """Pass transconductance and second-pole time that put the model's crossing and margin where measured.

    Where the measured margin exceeds what the model reaches with no second pole, the pole time is
    zero and the margin is then the model's own, which the caller reports.
    """
    finite("crossing", crossing)
    finite("margin", margin)
    if crossing <= 0 or not 0 < margin < 180:
        raise MeasureError(f"a crossing of {crossing:.4g} Hz with {margin:.4g} deg cannot be fitted")
    shape = (zero_gm, conductance, miller_cap, a_cap, coupling, control_time, load_cap)
    lag = 180 + math.degrees(np.angle(loop_ratio(crossing, 1.0, 0.0, *shape))) - margin
    if lag >= 89:
        raise MeasureError(f"a margin of {margin:.4g} deg needs {lag:.4g} deg from the second pole")
    pole_time = math.tan(math.radians(lag)) / (2 * math.pi * crossing) if lag > 0 else 0.0
    pass_gm = 1 / abs(loop_ratio(crossing, 1.0, pole_time, *shape))
    return pass_gm, pole_time


def power_exponent(low_value, high_value, low_current=LIGHT_LOAD, high_current=HEAVY_LOAD, bounds=(0.0, 0.95)):
    """Exponent n of value ~ current**n through two loads, held inside bounds."""
    finite("low_value", low_value)
    finite("high_value", high_value)
    if low_value <= 0 or high_value <= 0:
        raise MeasureError(f"a power law needs positive values ({low_value:.4g}, {high_value:.4g})")
    exponent = math.log(high_value / low_value) / math.log(high_current / low_current)
    return min(max(exponent, bounds[0]), bounds[1])


def pole_exponent(light_pole, heavy_pole):
    """Exponent of the second pole's time over load, or 0 where the light-load margin resolves no pole.

    A margin at or above the model's own gives a pole time of zero, and one under a tenth of the heavy-load
    pole moves the light-load phase by well under a degree, so the fit cannot tell it. A power law through
    either would run toward its bound and stretch the pole many times at the high currents of a wake.
    """
    finite("light_pole", light_pole)
    finite("heavy_pole", heavy_pole)
    if light_pole <= 0 or heavy_pole <= 0 or light_pole < 0.1 * heavy_pole:
        return 0.0
    return power_exponent(light_pole, heavy_pole, bounds=(-2, 2))


def gate_offset(current, pass_gm, exponent, reference_current=HEAVY_LOAD):
    """Node a above its reference level at which the model's pass device carries current."""
    base = (current / reference_current) ** (1 - exponent)
    return -(base - 1) * reference_current / ((1 - exponent) * pass_gm)


def node_a_conductance(light_vout, heavy_vout, light_offset, sink, gm_per_amp):
    """Conductance of node a that gives the measured fall of the output between the two loads.

    At DC the control current exceeds its sink by the conductance times node a's offset from its
    heavy-load level, and that excess needs the output to stand above its heavy-load level.
    """
    rise = finite("light_vout", light_vout) - finite("heavy_vout", heavy_vout)
    if light_offset <= 0:
        raise MeasureError(f"node a must stand higher at light load, found an offset of {light_offset:.4g} V")
    conductance = sink * (control_law(gm_per_amp * rise) - 1) / light_offset
    return max(conductance, 1e-9)


def bias_times(start, ready):
    """Bias time constant and ready charge time from the start-up to 5% and the ready delay.

    The bias rises as 1 - exp(-t/tau), so it is within 5% after 3 tau, and ready rises when the
    integral of the bias over the ready time reaches one.
    """
    finite("start", start)
    finite("ready", ready)
    if start <= 0 or ready <= 0:
        raise MeasureError(f"start-up ({start:.4g} s) and ready delay ({ready:.4g} s) must be positive")
    tau = start / 3
    charge = ready - tau * (1 - math.exp(-ready / tau))
    if charge <= 0.05 * ready:
        raise MeasureError(f"ready ({ready:.4g} s) comes before the bias has risen ({start:.4g} s to 5%)")
    return tau, charge


def floor_current(levels, vout, drop=0.1):
    """Load current where the output has fallen by drop (a share) below its value at the first level."""
    levels = np.asarray(levels, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(levels) < 3 or len(levels) != len(vout) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the load sweep needs at least three rising levels")
    target = vout[0] * (1 - drop)
    below = np.nonzero(vout < target)[0]
    if len(below) == 0:
        raise MeasureError(f"the output stayed above {target:.4g} V up to {levels[-1]:.4g} mA, so the floor lies beyond the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("the output starts below its own floor level")
    share = (vout[k - 1] - target) / (vout[k - 1] - vout[k])
    return (levels[k - 1] + share * (levels[k] - levels[k - 1])) * 1e-3


def window(figures):
    """Thresholds over the set voltage, hysteresis and delays of the window comparator.

    The slow ramps read each threshold late by the ramp slope times the comparator's delay, which
    the step delays (rising flags) and the wake release (falling flags) give.
    """
    names = ["ramp_v_per_s", "uv_rise_v", "uv_fall_v", "ov_rise_v", "ov_fall_v",
             "uv_delay_s", "ov_delay_s", "wake_delay_s", "set_v"]
    slope, uv_rise, uv_fall, ov_rise, ov_fall, uv_delay, ov_delay, wake_delay, set_v = [
        finite(name, figures.get(name)) for name in names]
    if min(uv_delay, ov_delay, wake_delay) <= 0 or set_v <= 0 or slope <= 0:
        raise MeasureError("the window delays, ramp and set voltage must be positive")
    uv_rise += slope * uv_delay
    uv_fall -= slope * wake_delay
    ov_rise -= slope * ov_delay
    ov_fall += slope * wake_delay
    if not uv_rise < uv_fall < ov_fall < ov_rise:
        raise MeasureError(f"the thresholds are out of order: uv {uv_rise:.4g}/{uv_fall:.4g} V, ov {ov_fall:.4g}/{ov_rise:.4g} V")
    return {
        "undervoltage_ratio": (uv_rise + uv_fall) / 2 / set_v,
        "overvoltage_ratio": (ov_rise + ov_fall) / 2 / set_v,
        "window_hysteresis": ((uv_fall - uv_rise) + (ov_rise - ov_fall)) / 2,
        "flag_rise_time": (uv_delay + ov_delay) / 2 / math.log(2),
        "flag_fall_time": wake_delay / math.log(2),
    }


def ramp_rate(time, vout, low=0.6, high=0.85):
    """Slope of a wake ramp between two shares of its final value, from the first crossings."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    final = float(np.mean(vout[time >= time[-1] - 0.2 * (time[-1] - time[0])]))
    if final <= 0:
        raise MeasureError("the wake never left zero")
    crossings = []
    for share in (low, high):
        above = np.nonzero(vout >= share * final)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"the wake never crossed {share:.0%} of {final:.4g} V from below")
        k = above[0]
        part = (share * final - vout[k - 1]) / (vout[k] - vout[k - 1])
        crossings.append(time[k - 1] + part * (time[k] - time[k - 1]))
    if crossings[1] <= crossings[0]:
        raise MeasureError("the wake ramp does not rise between its two levels")
    return (high - low) * final / (crossings[1] - crossings[0])


def rise_after(time, vout, start, share=0.2):
    """Time from start until the output first crosses share of its final value."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    final = float(np.mean(vout[time >= time[-1] - 0.2 * (time[-1] - time[0])]))
    later = np.nonzero((time > start) & (vout >= share * final))[0]
    if final <= 0 or len(later) == 0:
        raise MeasureError(f"the output never crossed {share:.0%} of its final value after {start:.4g} s")
    k = later[0]
    if vout[k - 1] >= share * final:
        raise MeasureError(f"the output was already above {share:.0%} of its final value at {start:.4g} s")
    part = (share * final - vout[k - 1]) / (vout[k] - vout[k - 1])
    delay = time[k - 1] + part * (time[k] - time[k - 1]) - start
    if delay <= 0:
        raise MeasureError("the output rose before ready")
    return delay
