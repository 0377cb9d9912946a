#!/usr/bin/env python3
"""Sequencer reset test in Icarus"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "rtl" / "reset_tb.vvp"
OUTPUTS = ("tload", "busy", "done", "pass")
PHASES = (
    "x_inputs",
    "x_data_clocked",
    "known_asserted",
    "known_released",
    "known_idle",
    "known_running",
    "known_reset_in_run",
    "known_after_run_reset",
    "known_running_again",
    "x_reset_in_run",
)
CHECK = re.compile(r"^check (\w+) " + " ".join(rf"{name}=([01xzXZ])" for name in OUTPUTS) + r"$")
SUMMARY = re.compile(r"^(reset_checks|reset_unknowns) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse(text, phases=PHASES):
    """Count the unknown outputs in a reset test log.

    Every phase must appear once and in order, and both totals must agree with the check lines.
    Any other line fails, so a crash or a stray warning is never read as a clean reset.
    """
    seen = []
    unknowns = 0
    totals = {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        check = CHECK.match(line)
        summary = SUMMARY.match(line)
        if check:
            if totals:
                raise MeasureError(f"check line after the totals: {line!r}")
            seen.append(check.group(1))
            unknowns += sum(value not in "01" for value in check.groups()[1:])
        elif summary:
            if summary.group(1) in totals:
                raise MeasureError(f"{summary.group(1)} printed twice")
            totals[summary.group(1)] = int(summary.group(2))
        else:
            raise MeasureError(f"unexpected line in the reset log: {line!r}")

    if tuple(seen) != tuple(phases):
        raise MeasureError(f"reset phases {seen} differ from the expected {list(phases)}")
    for name in ("reset_checks", "reset_unknowns"):
        if name not in totals:
            raise MeasureError(f"no {name} line in the reset log")
    if totals["reset_checks"] != len(seen):
        raise MeasureError(f"reset_checks = {totals['reset_checks']} but {len(seen)} check lines")
    if totals["reset_unknowns"] != unknowns:
        raise MeasureError(f"reset_unknowns = {totals['reset_unknowns']} but the check lines hold {unknowns}")
    return unknowns


def run(image=IMAGE, log=None):
    """Run the reset test image and return its count of unknown outputs."""
    image = Path(image)
    if not image.is_file():
        raise MeasureError(f"{image}: no such file (make rtl builds it)")
    print(f"running {image.name}", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited {result.returncode} on {image.name}")
    if result.stderr.strip():
        raise MeasureError(f"vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--image", default=str(IMAGE), help="reset test vvp image")
    parser.add_argument("--log", help="file that receives the vvp output")
    arguments = parser.parse_args(argv)
    try:
        unknowns = run(arguments.image, arguments.log)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
