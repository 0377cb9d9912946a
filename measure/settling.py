#!/usr/bin/env python3
"""Settling times, peaks and dips of transient waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError, need, read_figures, read_table  # noqa: E402


def final_value(time, value, start, end, tail=0.2):
    """Mean over the last share of the window, taken as the settled value."""
    inside = (time >= end - tail * (end - start)) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few points to find the settled value before {end:.4g} s")
    return float(np.mean(value[inside]))


def settle_time(time, value, start, end, band, final=None):
    """Time from start until the waveform last enters final +- band, within [start, end].

    It fails where the waveform is still outside the band at the end of the
    window, because the settled value is then unknown.
    """
    if not start < end <= time[-1] or start < time[0]:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if final is None:
        final = final_value(time, value, start, end)
    inside = (time >= start) & (time <= end)
    window_time, error = time[inside], np.abs(value[inside] - final) - band
    if error[-1] > 0:
        raise MeasureError(f"still {error[-1] + band:.4g} from {final:.4g} at {end:.4g} s, so it never settled")
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    share = error[k] / (error[k] - error[k + 1])
    return float(window_time[k] + share * (window_time[k + 1] - window_time[k]) - start)


def extreme(time, value, start, end, kind):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few points between {start:.4g} and {end:.4g} s")
    return float(np.max(value[inside]) if kind == "max" else np.min(value[inside]))


def load_step(folder, file):
    """Undershoot, release peak and the worse settling time of the two load edges."""
    figures = read_figures(Path(folder) / "run.log")
    on, off, end = need(figures, ["step_on_s", "step_off_s", "step_end_s"])
    if not on < off < end:
        raise MeasureError(f"the edges must come in order: on {on:.4g}, off {off:.4g}, end {end:.4g} s")
    time, (vout,) = read_table(Path(folder) / file, 1)
    before = final_value(time, vout, on - 200e-9, on)
    settle_on = settle_time(time, vout, on, off, 0.01 * final_value(time, vout, on, off))
    settle_off = settle_time(time, vout, off, end, 0.01 * final_value(time, vout, off, end))
    return {
        "undershoot_mv": (before - extreme(time, vout, on, off, "min")) * 1e3,
        "peak_v": extreme(time, vout, off, end, "max"),
        "overshoot_mv": (extreme(time, vout, off, end, "max") - final_value(time, vout, off, end)) * 1e3,
        "settle_rise_ns": settle_on * 1e9,
        "settle_fall_ns": settle_off * 1e9,
        "settle_ns": max(settle_on, settle_off) * 1e9,
    }


def enable_times(folder, cases, percent):
    """Time from each case's enable edge to its last entry into final +- percent, in ns."""
    figures = read_figures(Path(folder) / "run.log")
    results = {}
    for name, file in cases:
        enable, end = need(figures, [f"{name}_enable_s", f"{name}_end_s"])
        time, (value,) = read_table(Path(folder) / file, 1)
        final = final_value(time, value, enable, end)
        if final == 0:
            raise MeasureError(f"{name} settles at zero, so a band in percent has no width")
        results[f"{name}_ns"] = settle_time(time, value, enable, end, percent / 100 * abs(final), final) * 1e9
    return results


def wake(folder, cases):
    """Enable-to-within-2% times and the highest output of each wake case."""
    results = enable_times(folder, cases, 2.0)
    figures = read_figures(Path(folder) / "run.log")
    peaks = []
    for name, file in cases:
        enable, end = need(figures, [f"{name}_enable_s", f"{name}_end_s"])
        time, (vout,) = read_table(Path(folder) / file, 1)
        peaks.append(extreme(time, vout, enable, end, "max"))
        results[f"{name}_peak_v"] = peaks[-1]
    results["peak_v"] = max(peaks)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["load_step", "wake", "startup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--case", nargs=2, action="append", metavar=("NAME", "FILE"),
                        help="wake or start-up case and its table; the log gives NAME_enable_s and NAME_end_s")
    parser.add_argument("--percent", type=float, default=5.0, help="settling band of a start-up, in percent of the final value")
    options = parser.parse_args(argv)
    try:
        if options.kind == "load_step":
            print("measuring load_step.dat", file=sys.stderr)
            results = load_step(options.dir, "load_step.dat")
        elif not options.case:
            raise MeasureError(f"a {options.kind} measurement needs at least one --case")
        elif options.kind == "wake":
            print(f"measuring {len(options.case)} wake cases", file=sys.stderr)
            results = wake(options.dir, options.case)
        else:
            if options.percent <= 0:
                raise MeasureError("the settling band must be positive")
            print(f"measuring {len(options.case)} start-up cases to {options.percent:g}%", file=sys.stderr)
            results = enable_times(options.dir, options.case, options.percent)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
