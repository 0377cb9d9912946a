#!/usr/bin/env python3
"""Datasheet plots from the tables that a signoff run leaves in its bench folders."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError, read_table  # noqa: E402
from stability import return_ratio  # noqa: E402


def wake(run, corner, out):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("light", "0.1 mA, cold, then off 20 ns and 300 ns"), ("heavy", "5 mA, cold")):
        time, (vout,) = read_table(run / "wake" / corner / f"wake_{name}.dat", 1)
        axis.plot(time * 1e6, vout, label=label)
    axis.axhspan(1.8 * 0.98, 1.8 * 1.02, color="0.9", label="2% of 1.8 V")
    axis.set(xlabel="time (us)", ylabel="vout (V)", title=f"Wake from enable, {corner}")
    axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / f"wake_{corner}.png")


def load_step(run, corner, out):
    time, (vout,) = read_table(run / "load_step" / corner / "load_step.dat", 1)
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    keep = time > 1.3e-6
    axis.plot(time[keep] * 1e6, vout[keep])
    axis.axhline(1.908, color="0.5", linestyle="--", label="1.908 V peak limit")
    axis.set(xlabel="time (us)", ylabel="vout (V)", title=f"Load step 0.5 to 5 mA and back in 10 ns, {corner}")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / f"load_step_{corner}.png")


def loop_gain(run, corner, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for name, label in (("light", "0.1 mA"), ("heavy", "5 mA")):
        frequency, vectors = read_table(run / "stability" / corner / f"tian_{name}.dat", 6, complex_values=True)
        ratio = return_ratio(*vectors)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), label=label)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set(ylabel="loop gain (dB)", title=f"Return ratio at the vsense break, {corner}", ylim=(-60, 80))
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-270, 45))
    magnitude.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / f"loop_gain_{corner}.png")


REGULATION_POINTS = {"vout_p2": (0.1, 3.0), "vout_p3": (5.0, 3.0), "vout_p4": (5.0, 3.6), "vout_p5": (0.1, 3.6)}
CORNERS = ("tt", "slow_cold", "fast_hot", "sf_cold")


def printed_figures(log, names):
    """The figures NAME = value that an ngspice run printed, each exactly once."""
    if not log.is_file():
        raise MeasureError(f"there is no run log {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{log} prints {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = sorted(set(names) - set(found))
    if missing:
        raise MeasureError(f"{log} does not print {', '.join(missing)}")
    return found


def regulation(run, corner, out):
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name in CORNERS:
        points = printed_figures(run / "regulation" / name / "run.log", REGULATION_POINTS)
        for supply, style in ((3.0, "-o"), (3.6, "--s")):
            pairs = sorted((load, points[key]) for key, (load, level) in REGULATION_POINTS.items() if level == supply)
            loads, levels = zip(*pairs)
            axis.plot(loads, levels, style, markersize=4, label=f"{name}, {supply} V")
    axis.axhspan(1.746, 1.854, color="0.93", label="1.8 V within 3%")
    axis.set(xlabel="load (mA)", ylabel="vout (V)", title="Load and line regulation, nominal devices", ylim=(1.74, 1.86))
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "regulation.png")


def supply_rejection(run, corner, out):
    frequency, (vout,) = read_table(run / "supply_rejection" / corner / "supply_rejection.dat", 1, complex_values=True)
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(frequency, -20 * np.log10(np.abs(vout)))
    axis.axvline(1e5, color="0.5", linewidth=0.8)
    axis.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)", title=f"Supply rejection at 5 mA, {corner}")
    fig.tight_layout()
    fig.savefig(out / f"supply_rejection_{corner}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/ldo/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    try:
        for plot in (wake, load_step, loop_gain, regulation, supply_rejection):
            print(f"plotting {plot.__name__} at {options.corner}", file=sys.stderr)
            plot(options.run, options.corner, options.out)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
