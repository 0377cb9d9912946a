#!/usr/bin/env python3
"""Phase margins of the regulation loop and of the pass-gate driver loop."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError, need, read_figures  # noqa: E402
import stability  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTER_DECK = ROOT / "benches" / "stability.sp"
INNER_DECK = ROOT / "benches" / "inner_loop.sp"
CORE = "fvf_core"
GATE = "e"
BREAK_NET = "gp"
FOLLOWER_SIDE = "gp_follower"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def logical_lines(text):
    """Join SPICE continuation lines, keeping each card as one string."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def break_driver_loop(netlist):
    """Move the follower's terminals on the pass gate to a node of their own, and add the probes.

    The follower is the p-channel device inside the core whose gate is the gain-stage output e and
    whose source sits on the pass gate gp. Its drain, source or body on gp move to the follower side
    of the break, so every other load of gp stays on the drive side.
    """
    cards = logical_lines(netlist)
    inside = False
    found_core = False
    moved = 0
    edited = []
    for card in cards:
        words = card.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CORE:
            inside = found_core = True
        elif inside and keyword == ".ends":
            if moved == 0:
                raise MeasureError(f"no p-channel device in {CORE} has its gate on {GATE} and a terminal on {BREAK_NET}")
            edited.append(f"Vbreak {BREAK_NET} {FOLLOWER_SIDE} dc 0 ac {{vbrk_ac}}")
            edited.append(f"Ibreak 0 {FOLLOWER_SIDE} dc 0 ac {{ibrk_ac}}")
            inside = False
        elif inside and keyword[:1] in ("x", "m") and len(words) >= 6:
            terminals = [word.lower() for word in words[1:5]]
            model = next((word.lower() for word in words[5:] if "=" not in word), "")
            if "pfet" in model and terminals[1] == GATE and BREAK_NET in (terminals[0], terminals[2]):
                for index in (1, 3, 4):
                    if words[index].lower() == BREAK_NET:
                        words[index] = FOLLOWER_SIDE
                card = " ".join(words)
                moved += 1
        edited.append(card)
    if not found_core:
        raise MeasureError(f"the netlist holds no subcircuit {CORE}")
    if inside:
        raise MeasureError(f"the subcircuit {CORE} has no .ends")
    return "\n".join(edited) + "\n", moved


def compose(deck, header, netlist):
    """Put the run's models and cells in front of a bench deck's own lines."""
    lines = deck.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def simulate(folder, name, text):
    """Run one deck in batch and fail on any error that ngspice reports."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {deck.name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {deck.name}, see {log.name}")
    for line in (result.stdout + result.stderr).splitlines():
        if ERROR_LINE.search(line):
            raise MeasureError(f"{deck.name}: {line.strip()}")


def open_margins(frequency, ratio):
    """Margins of the driver loop with the output loop opened.

    The ratio is then low-pass. Where it starts below unity, as with a weak pull-up at light load,
    it is read like the band-pass ratio, at whatever crossings it has.
    """
    if abs(ratio[0]) > 1.0:
        return [stability.phase_margin(frequency, ratio)]
    return stability.band_margins(frequency, ratio)


def driver_margin(opened, closed):
    """Worst margin over both runs, or 180 deg with no crossing where the ratio never reaches unity.

    A ratio whose magnitude stays below unity over the whole sweep cannot encircle -1, so its
    distance from -1 is not limited by phase.
    """
    margins = [*opened, *closed]
    if not margins:
        return 180.0, None
    return min(margins)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"Error: {missing} is not set, so this runs only under signoff", file=sys.stderr)
        return 1
    try:
        for path in (header, netlist, OUTER_DECK, INNER_DECK):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")

        # break the driver loop in a copy of the netlist
        broken, moved = break_driver_loop(netlist.read_text())
        broken_netlist = folder / "cells_driver_break.spice"
        broken_netlist.write_text(broken)
        print(f"moved {moved} follower device(s) to the break", file=sys.stderr)

        # run the regulation loop, then the driver loop
        simulate(folder, "outer", compose(OUTER_DECK, header, netlist))
        simulate(folder, "inner", compose(INNER_DECK, header, broken_netlist))

        # print the driver sink's drain voltage at light load, its headroom
        sink = need(read_figures(folder / "outer.log"), ["driver_sink_light_v"])[0]
        print(f"driver_sink_light_v = {sink:.4f}")

        # print the regulation loop's margins
        for load in ("light", "heavy"):
            margin, crossing = stability.measure(folder / f"tian_{load}.dat")
            print(f"pm_{load}_deg = {margin:.3f}")
            print(f"crossing_{load}_mhz = {crossing / 1e6:.4f}")

        # print the driver loop's margins, the worst of the open and closed output loop
        for load in ("light", "heavy"):
            opened = open_margins(*stability.read_ratio(folder / f"inner_open_{load}.dat"))
            closed = stability.band_margins(*stability.read_ratio(folder / f"inner_closed_{load}.dat"))
            if opened:
                print(f"inner_open_pm_{load}_deg = {min(opened)[0]:.3f}")
            else:
                print(f"the {load} driver ratio stays below unity with the output loop opened", file=sys.stderr)
            if closed:
                print(f"inner_closed_pm_{load}_deg = {min(closed)[0]:.3f}")
            else:
                print(f"the {load} driver ratio stays below unity with the output loop closed", file=sys.stderr)
            margin, crossing = driver_margin(opened, closed)
            print(f"inner_pm_{load}_deg = {margin:.3f}")
            if crossing is not None:
                print(f"inner_crossing_{load}_mhz = {crossing / 1e6:.4f}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
