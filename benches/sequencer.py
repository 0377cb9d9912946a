#!/usr/bin/env python3
"""Self-checking bench of the test sequencer"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import reset_test  # noqa: E402
import sequencer_checks  # noqa: E402
from spicedata import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "sequencer.sp"
WRAPPER = ROOT / "benches" / "include" / "test_sequencer.spice"
IMAGE = ROOT / "build" / "rtl" / "test_sequencer.vvp"
RESET_IMAGE = ROOT / "build" / "rtl" / "reset_tb.vvp"
KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_CELL = "sky130_fd_sc_hd__buf_2"
STOP = 3.6e-6
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|unable to open|mismatched xspice|can not be reused", re.IGNORECASE)

# A run takes 48 clock cycles after the start's two synchroniser stages and its edge flop.
# The load is applied 16 cycles after busy rises, and done and pass rise with the fall of busy.
ONE_RUN = {
    "run1_start_cycles": 3,
    "run1_ended": 1,
    "run1_busy_cycles": 48,
    "run1_tload_pulses": 1,
    "run1_tload_delay_cycles": 16,
    "run1_tload_cycles": 16,
    "run1_done": 1,
    "run1_cut_by_reset": 0,
}
CLEAN = {"reset_outputs_high": 0, "undefined_samples": 0}

SCENARIOS = {
    "working": (
        {},
        {**CLEAN, **ONE_RUN, "busy_pulses": 1, "done_rises": 1, "done_falls": 0, "run1_pass": 1, "run1_uv_at_end": 0, "run1_ov_at_end": 0},
    ),
    "held_low": (
        {"hold_v": 1.62, "hold_r": 0.1},
        {**CLEAN, **ONE_RUN, "busy_pulses": 1, "done_rises": 1, "run1_pass": 0, "run1_uv_at_end": 1, "run1_ov_at_end": 0},
    ),
    "held_high": (
        {"hold_v": 1.98, "hold_r": 0.1},
        {**CLEAN, **ONE_RUN, "busy_pulses": 1, "done_rises": 1, "run1_pass": 0, "run1_uv_at_end": 0, "run1_ov_at_end": 1},
    ),
    "start_while_busy": (
        {"start2": 1.5e-6, "start3": 2.3e-6},
        {
            **CLEAN,
            **ONE_RUN,
            "starts_while_busy": 1,
            "busy_pulses": 2,
            "run1_pass": 1,
            "run2_start_cycles": 3,
            "run2_busy_cycles": 48,
            "run2_tload_delay_cycles": 16,
            "run2_tload_cycles": 16,
            "run2_done": 1,
            "run2_pass": 1,
            "done_rises": 2,
            "done_falls": 1,
            "done1_fall_cycles": 3,
        },
    ),
    "reset_in_run": (
        {"reset_at": 1.5e-6, "reset_for": 100e-9, "start2": 2.0e-6},
        {
            **CLEAN,
            "busy_pulses": 2,
            "run1_start_cycles": 3,
            "run1_cut_by_reset": 1,
            "run1_tload_pulses": 1,
            "reset1_clear_cycles": 0,
            "reset1_outputs_high": 0,
            "run2_start_cycles": 3,
            "run2_busy_cycles": 48,
            "run2_done": 1,
            "run2_pass": 1,
            "done_rises": 1,
        },
    ),
}


def kit_cell(pdk_root, name):
    """One subcircuit from the kit's standard-cell netlist."""
    path = Path(pdk_root) / KIT_CELLS
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    match = re.search(rf"^\.subckt {name} .*?^\.ends", path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{path} holds no {name}")
    return match.group(0)


def compose(header, cell, parameters):
    """The bench deck with the run's models, the kit cell and the scenario's parameters."""
    lines = DECK.read_text().splitlines()
    composed = [lines[0], f".include {header}", cell]
    for line in lines[1:]:
        if line.startswith(".include include/test_sequencer.spice"):
            composed.append(WRAPPER.read_text().replace("$ROOT", "@ROOT@"))
        elif line.startswith(".include include/"):
            composed.append(f".include {ROOT / 'benches' / line.split()[1]}")
        elif line.startswith(".param"):
            for name, value in parameters.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value:g}", line)
            composed.append(line)
        else:
            composed.append(line)
    missing = [name for name in parameters if not re.search(rf"^\.param .*\b{name}=", "\n".join(composed), re.MULTILINE)]
    if missing:
        raise MeasureError(f"{DECK.name} has no parameter {', '.join(missing)}")
    return "\n".join(composed) + "\n"


def simulate(folder, name, text):
    """Run one scenario in its own ngspice, because libvvp runs once in a process."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowercases the co-simulation's arguments, so the image is copied beside the deck
    shutil.copy(IMAGE, run_folder / IMAGE.name)
    (run_folder / "sequencer.sp").write_text(text.replace(f"@ROOT@/build/rtl/{IMAGE.name}", IMAGE.name))
    print(f"running {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "sequencer.sp"], cwd=run_folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_folder / "sequencer.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if LOG_ERROR.search(line):
            raise MeasureError(f"{name}: {line.strip()}")
    if "sequencer_complete = 1" not in log:
        raise MeasureError(f"{name}: the control block did not finish")
    time, trace, supply = sequencer_checks.read_trace(run_folder / "sequencer.dat")
    if time[-1] < STOP * 0.999:
        raise MeasureError(f"{name}: the run stopped at {time[-1]:.4g} s")
    return sequencer_checks.describe(time, trace, supply)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        print(f"Error: {missing} is not set, so this runs only under signoff", file=sys.stderr)
        return 1
    try:
        for path in (header, DECK, WRAPPER, IMAGE, RESET_IMAGE):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

        # reset test in Icarus
        unknowns = reset_test.run(RESET_IMAGE, folder / "reset_tb.log")

        # one ngspice for each scenario, two at a time
        cell = kit_cell(pdk_root, KIT_CELL)
        decks = {name: compose(header, cell, parameters) for name, (parameters, _) in SCENARIOS.items()}
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip(decks, pool.map(lambda name: simulate(folder, name, decks[name]), decks)))
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    # compare every figure with the value written above
    failures = 0
    report = []
    for name, (_, expected) in SCENARIOS.items():
        failed = sequencer_checks.compare(results[name], expected)
        failures += len(failed)
        for check, measured, wanted in failed:
            report.append(f"FAIL {name} {check}: {measured} (expected {wanted})")
        report.append(f"{name}: {len(expected) - len(failed)} of {len(expected)} checks passed")
        report.extend(f"  {key} {value}" for key, value in sorted(results[name].items()))
    (folder / "checks.txt").write_text("\n".join(report) + "\n")
    print("\n".join(line for line in report if not line.startswith("  ")), file=sys.stderr)

    print(f"checks = {sum(len(expected) for _, expected in SCENARIOS.values())}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
