"""Figures of the model's records: undershoot error, wake times, output extremes and ringing."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settling import final_value, settle_time  # noqa: E402
from spicedata import MeasureError  # noqa: E402


def error_pct(model, transistors):
    """Distance of the model's figure from the transistors', in percent of the transistors'."""
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise MeasureError("both figures must be finite numbers")
    if transistors <= 0:
        raise MeasureError(f"the transistors' figure must be positive, found {transistors:.4g}")
    return abs(model - transistors) / transistors * 100


def edges(time, signal, level):
    """Rising and falling crossings of level, interpolated, as two arrays of times."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    found = {True: [], False: []}
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        found[bool(above[k + 1])].append(time[k] + share * (time[k + 1] - time[k]))
    return np.array(found[True]), np.array(found[False])


def enable_windows(time, enable, level):
    """Each enable as (rise, end), ending at the next disable or at the end of the record."""
    rises, falls = edges(time, enable, level)
    if len(rises) == 0:
        raise MeasureError("the enable never rises")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if len(later) else float(time[-1])))
    return windows


def wake_times(time, enable, vout, level, percent=2.0):
    """Time from each enable to the output's last entry into its final value +- percent."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    results = []
    for rise, end in enable_windows(time, enable, level):
        final = final_value(time, vout, rise, end)
        if final <= 0:
            raise MeasureError(f"the output settles at {final:.4g} V after the enable at {rise:.4g} s")
        results.append(settle_time(time, vout, rise, end, percent / 100 * final, final))
    return results


def extremes(time, vout, start, end):
    """Lowest and highest output between start and end."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few points between {start:.4g} and {end:.4g} s")
    return float(np.min(vout[inside])), float(np.max(vout[inside]))


def ringing(time, vout, start, end, period, band):
    """Extra crossings per clock edge of the output about its mean over one clock period.

    A clean response to a load that steps on every clock edge swings once through its running mean
    after each edge. A crossing counts only once the output has passed the band on the other side,
    so ripple inside the band counts for nothing, and every swing beyond one per edge is ringing.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if period <= 0 or band <= 0:
        raise MeasureError("the clock period and the band must be positive")
    if not (time[0] <= start < end - 4 * period and end <= time[-1]):
        raise MeasureError(f"the clocked window {start:.4g} to {end:.4g} s does not fit the record of {time[0]:.4g} to {time[-1]:.4g} s")

    # resample evenly, so that the running mean covers exactly one period
    step = period / 200
    grid = np.arange(start, end, step)
    wave = np.interp(grid, time, vout)
    width = 200
    mean = np.convolve(wave, np.ones(width) / width, mode="valid")
    deviation = wave[width // 2:width // 2 + len(mean)] - mean

    # count the swings from one side of the band to the other
    side = 0
    crossings = 0
    for value in deviation:
        if value > band and side <= 0:
            crossings += side < 0
            side = 1
        elif value < -band and side >= 0:
            crossings += side > 0
            side = -1
    # allow one more edge than the window holds in full, for its two partial ends
    edges_inside = int(np.ceil(2 * len(deviation) * step / period)) + 1
    return max(crossings - edges_inside, 0) / edges_inside
