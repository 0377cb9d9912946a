#!/usr/bin/env python3
"""Corner crossings outside CI"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
SPECIFICATION = "signoff/ldo.toml"
DOCUMENT = ROOT / "doc" / "crossings.md"
BUILD = ROOT / "build" / "crossings"
BEGIN = "<!-- crossings.py writes from here -->"
END = "<!-- crossings.py writes up to here -->"

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [3.0, 3.6]
TEMPERATURES = [0.0, 100.0]

# bench, vccd and the passive ends that hurt it
BENCHES = [
    ("regulation", 1.6, ["low"]),
    ("load_step", 1.6, ["high"]),
    ("stability", 1.6, ["high", "low"]),
    ("wake", 1.6, ["high", "low"]),
    ("bias_startup", 1.6, ["high"]),
    ("test_mode", 1.6, ["low"]),
]

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<text>.*)$")


def limits(path=SPECIFICATION):
    """Tightest min and max of every judged figure, from a configuration and its includes."""
    found = {}
    pending = [path]
    while pending:
        file = pending.pop()
        with open(ROOT / file, "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for row in config.get("spec", []):
            if row.get("stretch") or "statistic" in row:
                continue
            bench, figure = row["figure"].split(".", 1)
            low, high, unit = found.get((bench, figure), (-math.inf, math.inf, row.get("unit", "")))
            found[(bench, figure)] = (max(low, float(row.get("min", -math.inf))), min(high, float(row.get("max", math.inf))), unit)
    return found


def parse(output, bench, corner):
    """Figures of each run in one signoff sim output, by (vdd, temp); a run that printed no figures gives its text."""
    runs = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        at = dict(pair.split("=", 1) for pair in match["at"].split())
        try:
            key = (float(at["vdd"]), float(at["temp"]))
        except (KeyError, ValueError):
            key = None
        figures = {}
        for piece in match["text"].split(", "):
            name, _, value = piece.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                figures = match["text"]
                break
        runs[key] = figures
    return runs


def judge(figures, bounds):
    """Value and verdict (PASS, FAIL or ERROR) of each figure that a row names."""
    verdicts = {}
    for figure, (low, high, _) in bounds.items():
        if isinstance(figures, str):
            verdicts[figure] = (None, "ERROR", figures)
        elif figure not in figures:
            verdicts[figure] = (None, "ERROR", "not printed")
        elif not math.isfinite(figures[figure]):
            verdicts[figure] = (None, "ERROR", f"printed as {figures[figure]}")
        else:
            value = figures[figure]
            verdicts[figure] = (value, "PASS" if low <= value <= high else "FAIL", "")
    return verdicts


def simulate(bench, process, end, vccd, log):
    """One signoff sim call over both supplies and both temperatures, two runs at a time."""
    corner = f"{process}_{end}"
    command = ["signoff", "sim", CONFIG, "-D", f"corners={process}", bench, "--corner", corner,
               "--samples", "0", "--out", str(BUILD / f"{bench}_{corner}"), "-j", "2",
               "--at", "vdd=" + ",".join(map(str, SUPPLIES)), "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPERATURES),
               "--at", f"vlogic={vccd}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    runs = parse(result.stdout, bench, corner)
    tail = (result.stderr.strip().splitlines() or result.stdout.strip().splitlines() or ["no output"])[-1]
    if result.returncode not in (0, 1):
        runs = {None: f"signoff exited {result.returncode}: {tail}"}
    elif not runs:
        runs = {None: f"no result printed: {tail}"}
    netlists = {line.split(";")[0].removeprefix("Not a sign-off. ") for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")}
    return runs, netlists


def crossing_rows(bounds, benches, processes):
    """Every bench at every crossing, judged; prints each result as it comes."""
    BUILD.mkdir(parents=True, exist_ok=True)
    rows, netlists = [], set()
    for bench, vccd, ends in benches:
        judged = {figure: bound for (name, figure), bound in bounds.items() if name == bench}
        for process in processes:
            for end in ends:
                print(f"{bench}: {process}, passives {end}, vccd {vccd} V", flush=True)
                runs, said = simulate(bench, process, end, vccd, BUILD / f"{bench}_{process}_{end}.log")
                netlists |= said
                for vdd in SUPPLIES:
                    for temp in TEMPERATURES:
                        figures = runs.get((vdd, temp), runs.get(None, "no result printed for this run"))
                        verdicts = judge(figures, judged)
                        result = worst([verdict for _, verdict, _ in verdicts.values()])
                        rows.append(dict(bench=bench, process=process, vdd=vdd, temp=temp, end=end,
                                         vccd=vccd, verdicts=verdicts, result=result))
                        print(f"  {vdd:.1f} V, {temp:g} C: {result}", flush=True)
    return rows, netlists


def worst(verdicts):
    for verdict in ("ERROR", "FAIL"):
        if verdict in verdicts:
            return verdict
    return "PASS" if verdicts else "ERROR"


def number(value):
    if value.is_integer() and abs(value) < 10:
        return f"{value:.0f}"
    return f"{value:.3f}" if abs(value) < 10 else f"{value:.1f}"


def bound_text(low, high, unit):
    parts = ([f"at least {low:g}"] if low > -math.inf else []) + ([f"at most {high:g}"] if high < math.inf else [])
    return " and ".join(parts) + (f" {unit}" if unit else "")


def where(row):
    return f"{row['process']}, {row['vdd']:.1f} V, {row['temp']:g} C, passives {row['end']}"


def failure_lines(rows, bounds):
    """One line for each bench and figure that failed or could not be judged anywhere."""
    lines = []
    for bench, _, _ in BENCHES:
        figures = [figure for (name, figure) in bounds if name == bench]
        for figure in figures:
            mine = [row for row in rows if row["bench"] == bench]
            failed = [row for row in mine if row["verdicts"][figure][1] == "FAIL"]
            broken = [row for row in mine if row["verdicts"][figure][1] == "ERROR"]
            limit = bound_text(*bounds[(bench, figure)])
            if failed:
                listed = "; ".join(f"{number(row['verdicts'][figure][0])} at {where(row)}" for row in failed)
                lines.append(f"- FAIL `{bench}.{figure}` ({limit}) at {len(failed)} of {len(mine)} runs: {listed}")
            if broken:
                reasons = sorted({row["verdicts"][figure][2] for row in broken})
                lines.append(f"- ERROR `{bench}.{figure}` at {len(broken)} of {len(mine)} runs: {'; '.join(reasons)}")
    return lines or ["- none"]


def revision():
    """Commit of the worktree, and whether it had changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def report(rows, bounds, command, commit, started, seconds, netlists):
    """The results section of the document: when and how, failures, then a table per bench."""
    text = [BEGIN, "", f"Run of {started:%Y-%m-%d %H:%M} on commit {commit}, made by `{command}` in {seconds / 60:.0f} minutes of wall time."]
    text.append("Netlists, as signoff named them: " + "; ".join(sorted(netlists)) + ".")
    text += ["", "### Failures", ""] + failure_lines(rows, bounds)
    for bench, vccd, ends in BENCHES:
        mine = sorted((row for row in rows if row["bench"] == bench),
                      key=lambda row: (PROCESSES.index(row["process"]), row["vdd"], row["temp"], row["end"]))
        if not mine:
            continue
        figures = [figure for (name, figure) in bounds if name == bench]
        text += ["", f"### {bench}", "", f"`vccd` at {vccd:g} V. Limits: "
                 + "; ".join(f"`{figure}` {bound_text(*bounds[(bench, figure)])}" for figure in figures) + ".", ""]
        text.append("| Process | vin (V) | Temp (C) | Passives | " + " | ".join(f"`{figure}`" for figure in figures) + " | Result |")
        text.append("|---" * (len(figures) + 5) + "|")
        for row in mine:
            cells = []
            for figure in figures:
                value, verdict, _ = row["verdicts"][figure]
                cells.append("ERROR" if value is None else number(value) + (" FAIL" if verdict == "FAIL" else ""))
            text.append(f"| {row['process']} | {row['vdd']:.1f} | {row['temp']:g} | {row['end']} | " + " | ".join(cells) + f" | {row['result']} |")
    return "\n".join(text + ["", END])


def write_document(section):
    head, rest = DOCUMENT.read_text().split(BEGIN, 1)
    DOCUMENT.write_text(head + section + rest.split(END, 1)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only this bench (repeatable); the document is left alone")
    parser.add_argument("--process", action="append", choices=PROCESSES, help="only this process (repeatable); the document is left alone")
    options = parser.parse_args(argv)
    benches = [entry for entry in BENCHES if not options.bench or entry[0] in options.bench]
    if options.bench and len(benches) != len(set(options.bench)):
        parser.error(f"unknown bench among {options.bench}")
    processes = options.process or PROCESSES

    # read the limits and run the grid
    whole = not (options.bench or options.process)
    if whole and not all(marker in DOCUMENT.read_text() for marker in (BEGIN, END)):
        parser.error(f"{DOCUMENT} has no results markers")
    bounds = limits()
    missing = [bench for bench, _, _ in benches if not any(name == bench for name, _ in bounds)]
    if missing:
        parser.error(f"no row names a figure of {', '.join(missing)}")
    started, clock = datetime.now(), time.monotonic()
    rows, netlists = crossing_rows(bounds, benches, processes)
    command = "make crossings" if os.environ.get("MAKELEVEL") else "python3 crossings/crossings.py"
    section = report(rows, bounds, command, revision(), started, time.monotonic() - clock, netlists)

    # write the document only after the whole grid
    if whole:
        write_document(section)
        print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    else:
        print(section)
    results = {row["result"] for row in rows}
    print("\n".join(failure_lines(rows, bounds)))
    print(f"{len(rows)} runs: " + ", ".join(f"{sum(row['result'] == v for row in rows)} {v}" for v in ("PASS", "FAIL", "ERROR")))
    return 2 if "ERROR" in results else 1 if "FAIL" in results else 0


if __name__ == "__main__":
    sys.exit(main())
