#!/usr/bin/env python3
"""Sequencer through the OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
DESIGN = Path("sky130hd") / "test_sequencer" / "base"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FIGURE = re.compile(r"^(\w+) (\w+) (\S+)$")
SLACKS = ("setup_slack", "hold_slack", "setup_slack_underated", "hold_slack_underated")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "antenna_violations")


class FlowError(Exception):
    """A flow step or report that cannot give a trustworthy figure."""


def read_figures(path):
    """Read the final timing session's figures as {(name, corner): value}."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        key = (match.group(1), match.group(2))
        if key in figures:
            raise FlowError(f"{path}: {' '.join(key)} appears twice")
        try:
            figures[key] = float(match.group(3))
        except ValueError:
            raise FlowError(f"{path}: {' '.join(key)} is not a number ({match.group(3)})") from None
    expected = [(name, corner) for name in SLACKS for corner in CORNERS] + [(name, "all") for name in COUNTS]
    missing = [" ".join(key) for key in expected if key not in figures]
    if missing:
        raise FlowError(f"{path}: no figure for {', '.join(missing)}")
    for key, value in figures.items():
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: {' '.join(key)} = {value}, so no path was timed")
    return figures


def read_period(sdc_text):
    """Period in ns of the one clock in a written SDC."""
    clocks = re.findall(r"^create_clock\b.*?-period\s+(\S+)", sdc_text, re.MULTILINE)
    if len(clocks) != 1:
        raise FlowError(f"expected one create_clock in the applied SDC, found {len(clocks)}")
    return float(clocks[0])


def read_derate(sdc_text):
    """Smallest derate in percent over early and late, cell and net, clock and data paths.

    Each derate line covers the kinds, paths and sides that it names, or all of them where it
    names none. Every combination must be covered by a design-wide line, and an early factor
    above 1 or a late one below 1 counts as a negative derate.
    """
    applied = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue
        factor = float(values[0])
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        for side in sides:
            for kind in kinds or ["cell", "net"]:
                for path in paths:
                    applied[(side, kind, path)] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            for path in ("clock", "data"):
                if (side, kind, path) not in applied:
                    raise FlowError(f"no design-wide {side} derate on {kind} delays of {path} paths")
                factor = applied[(side, kind, path)]
                margins.append((1.0 - factor if side == "early" else factor - 1.0) * 100.0)
    return min(margins)


def read_metric(path, key):
    """One integer metric from a stage's JSON."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error})") from None
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} = {value!r} is not a count")
    return value


def read_count(path):
    """The count that the flow's DRC target writes alone in its report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    text = path.read_text().strip()
    if not text.isdigit():
        raise FlowError(f"{path}: {text!r} is not a count")
    return int(text)


def summarise(figures, sdc_text, route_errors, fanout_violations, gds_errors):
    """The bench's figures from the flow's reports and the final timing session."""
    for corner in CORNERS:
        for check in ("setup", "hold"):
            derated = figures[(f"{check}_slack", corner)]
            underated = figures[(f"{check}_slack_underated", corner)]
            if not underated > derated:
                raise FlowError(f"{check} slack at {corner} is {derated} with the derate and {underated} without, so the derate does not act")
    violations = {
        "route_drc_errors": route_errors,
        "gds_drc_errors": gds_errors,
        "fanout_violations": fanout_violations,
        **{name: int(figures[(name, "all")]) for name in COUNTS},
    }
    summary = {
        "period_ns": read_period(sdc_text),
        "derate_pct": read_derate(sdc_text),
        "setup_slack_ns": min(figures[("setup_slack", corner)] for corner in CORNERS),
        "hold_slack_ns": min(figures[("hold_slack", corner)] for corner in CORNERS),
        "violations": sum(violations.values()),
    }
    for corner in CORNERS:
        summary[f"setup_slack_{corner}_ns"] = figures[("setup_slack", corner)]
        summary[f"hold_slack_{corner}_ns"] = figures[("hold_slack", corner)]
    summary.update(violations)
    return summary


def run(command, log, environment, cwd=ROOT):
    print(f"running {' '.join(str(word) for word in command[:3])} ... (log {log})", file=sys.stderr)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}")


def check_log(log):
    """Fail on any error that OpenROAD reports, even where it goes on to exit 0."""
    for line in Path(log).read_text().splitlines():
        if re.match(r"^\[ERROR|^Error:|^Signal \d+ received", line):
            raise FlowError(f"{log}: {line.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="WORK_HOME of the flow, inside build/")
    parser.add_argument("--reuse", action="store_true", help="time the results already in --work")
    parser.add_argument("--cores", default="2", help="threads for the flow's tools")
    arguments = parser.parse_args(argv)

    try:
        flow_home = os.environ.get("FLOW_HOME")
        pdk_root = os.environ.get("PDK_ROOT")
        if not flow_home or not pdk_root:
            raise FlowError("FLOW_HOME and PDK_ROOT must both be set")
        work = Path(arguments.work).resolve()
        if (ROOT / "build") not in work.parents:
            raise FlowError(f"{work} is not inside {ROOT / 'build'}")
        results = work / "results" / DESIGN
        reports = work / "reports" / DESIGN
        logs = work / "logs" / DESIGN
        timing = work / "timing"
        libraries = {corner: Path(pdk_root) / LIBERTY / name for corner, name in CORNERS.items()}

        environment = dict(os.environ, TMPDIR="/tmp")
        environment.update({f"{corner.upper()}_LIB_FILES": str(path) for corner, path in libraries.items()})
        environment.update(SEQUENCER_RESULTS=str(results), SEQUENCER_TIMING=str(timing), SEQUENCER_SDC=str(FLOW_DIR / "constraint.sdc"))

        # run the flow and its DRC from an empty work folder
        make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={arguments.cores}"]
        if not arguments.reuse:
            if work.exists():
                shutil.rmtree(work)
            work.mkdir(parents=True)
            run(make, work / "flow.log", environment)
            run([*make, "drc"], work / "drc.log", environment)

        # time the routed database at both corners
        if timing.exists():
            shutil.rmtree(timing)
        timing.mkdir(parents=True)
        run(["openroad", "-no_init", "-exit", str(FLOW_DIR / "final_timing.tcl")], timing / "final_timing.log", environment)
        check_log(timing / "final_timing.log")

        applied = timing / "applied.sdc"
        if not applied.is_file():
            raise FlowError(f"{applied}: no such file")
        summary = summarise(
            read_figures(timing / "figures.txt"),
            applied.read_text(),
            read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
            read_metric(logs / "6_report.json", "finish__timing__drv__max_fanout"),
            read_count(reports / "6_drc_count.rpt"),
        )
    except (FlowError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in summary.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
