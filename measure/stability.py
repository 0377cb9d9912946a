#!/usr/bin/env python3
"""Phase margin from Tian's two injections at the loop break."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError, read_table  # noqa: E402


def return_ratio(va1, vb1, ip1, va2, vb2, ip2):
    """Loop return ratio from a voltage run (1) and a current run (2).

    The probe source sits between the drive side a (its + terminal) and the
    sense side b, and the current probe injects into b. ip is the current
    through the probe source from a to b. The two partial ratios are combined
    as in Middlebrook's double injection, which Tian's method evaluates.
    """
    voltage_ratio = -va1 / vb1
    current_ratio = -ip2 / (ip2 + 1.0)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, ratio):
    """Smallest phase margin over every unity crossing, and the frequency of that crossing."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity before any crossing")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"the low-frequency loop phase is {phase[0]:.0f} deg, so the feedback is not negative")

    # Interpolate each crossing in log frequency
    level = np.log(magnitude)
    crossings = np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain never falls to unity below {frequency[-1]:.3g} Hz")
    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((fold_lead(margin), float(np.exp(log_f))))
    return min(margins)


def fold_lead(margin):
    """Angle from the -1 point where the phase has led past its low-frequency value.

    A local loop measured with other loops still closed can gain phase on the way to its crossing
    (the driver loop does, through the paths that reach its follower's gate). Adding whole turns
    says nothing about the distance from -1, so a margin above 180 deg is folded back to it.
    """
    if margin <= 180.0:
        return margin
    phase = margin - 180.0
    return 180.0 - abs((phase + 180.0) % 360.0 - 180.0)


def band_margins(frequency, ratio):
    """Distance from the -1 point at every unity crossing, rising or falling, with its frequency.

    A local loop measured with the output loop closed has a band-pass ratio, below unity at low
    frequency, so no low-frequency phase can anchor it. The angle from -1 serves at each crossing.
    An empty list means that the ratio never reaches unity.
    """
    level = np.log(np.abs(ratio))
    phase = np.degrees(np.angle(ratio))
    margins = []
    for k in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        share = level[k] / (level[k] - level[k + 1])
        step = (phase[k + 1] - phase[k] + 180.0) % 360.0 - 180.0
        angle = (phase[k] + share * step + 180.0) % 360.0 - 180.0
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        margins.append((180.0 - abs(angle), float(np.exp(log_f))))
    return margins


def read_ratio(path):
    frequency, (va1, vb1, ip1, va2, vb2, ip2) = read_table(path, 6, complex_values=True)
    return frequency, return_ratio(va1, vb1, ip1, va2, vb2, ip2)


def measure(path):
    return phase_margin(*read_ratio(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding the tables")
    parser.add_argument("--case", nargs=2, action="append", metavar=("NAME", "FILE"),
                        help="figure name and Tian table, e.g. light tian_light.dat")
    options = parser.parse_args(argv)
    cases = options.case or [["light", "tian_light.dat"], ["heavy", "tian_heavy.dat"]]
    try:
        for name, file in cases:
            print(f"reading {file}", file=sys.stderr)
            margin, crossing = measure(Path(options.dir) / file)
            print(f"pm_{name}_deg = {margin:.3f}")
            print(f"crossing_{name}_mhz = {crossing / 1e6:.4f}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
