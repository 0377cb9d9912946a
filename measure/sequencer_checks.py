"""Edges and cycle counts of the sequencer's co-simulation"""

import numpy as np

from spicedata import MeasureError, read_table

SIGNALS = ("clk", "start", "rst_n", "busy", "done", "pass", "tload", "uv", "ov", "vout", "vccd")
OUTPUTS = ("busy", "done", "pass", "tload")
LOW, HIGH = 0.3, 0.7
SETTLE = 5e-9
SAME_EDGE = 2e-9


def read_trace(path):
    """Read the bench's wrdata table as {signal: (time, values)} with its logic supply."""
    time, vectors = read_table(path, len(SIGNALS))
    trace = dict(zip(SIGNALS, vectors))
    supply = float(np.median(trace["vccd"]))
    if not 1.0 < supply < 2.5:
        raise MeasureError(f"{path}: vccd reads {supply} V")
    return time, trace, supply


def edges(time, values, supply):
    """Rising and falling edges as (time, rising), with hysteresis between 30 and 70% of the supply.

    Each edge is timed where the signal last crossed half of the supply before it left the band,
    so a glitch that stays inside the band is no edge.
    """
    low, high, half = LOW * supply, HIGH * supply, 0.5 * supply
    state = None
    found = []
    for index, value in enumerate(values):
        now = 1 if value > high else 0 if value < low else None
        if now is None or now == state:
            continue
        if state is not None:
            crossing = index
            while crossing > 0 and (values[crossing - 1] > half) == bool(now):
                crossing -= 1
            if crossing == 0:
                raise MeasureError("an edge with no crossing of half the supply")
            before, after = values[crossing - 1], values[crossing]
            share = (half - before) / (after - before)
            found.append((time[crossing - 1] + share * (time[crossing] - time[crossing - 1]), bool(now)))
        state = now
    return found


def level(time, values, at, supply):
    """Logic level at a time: 1, 0, or None inside the band between 30 and 70% of the supply."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"no sample at {at:.4g} s")
    value = float(np.interp(at, time, values))
    return 1 if value > HIGH * supply else 0 if value < LOW * supply else None


def cycles(clock_rises, after, until):
    """Rising clock edges in (after, until]."""
    rises = np.asarray(clock_rises)
    return int(np.count_nonzero((rises > after) & (rises <= until)))


def pulses(found, stop):
    """High pulses as (rise, fall), with the stop time for one that does not end."""
    result = []
    rise = None
    for at, rising in found:
        if rising:
            rise = at
        elif rise is not None:
            result.append((rise, at))
            rise = None
    if rise is not None:
        result.append((rise, stop))
    return result


def describe(time, trace, supply):
    """Figures of one run: runs of busy with their cycle counts, and the outputs around each reset."""
    stop = time[-1]
    found = {name: edges(time, trace[name], supply) for name in SIGNALS[:9]}
    clock_rises = [at for at, rising in found["clk"] if rising]
    start_rises = [at for at, rising in found["start"] if rising]
    reset_falls = [at for at, rising in found["rst_n"] if not rising]
    reset_rises = [at for at, rising in found["rst_n"] if rising]
    if len(clock_rises) < 10:
        raise MeasureError(f"the clock has {len(clock_rises)} rising edges")
    if not reset_rises:
        raise MeasureError("reset is never released")

    def sample(name, at):
        return level(time, trace[name], at, supply)

    figures = {
        "busy_pulses": sum(rising for _, rising in found["busy"]),
        "tload_pulses": sum(rising for _, rising in found["tload"]),
        "done_rises": sum(rising for _, rising in found["done"]),
        "done_falls": sum(not rising for _, rising in found["done"]),
        "starts_while_busy": 0,
    }

    # outputs after the power-up reset, and undefined levels ahead of every clock edge
    figures["reset_outputs_high"] = sum(sample(name, reset_rises[0] - SETTLE) != 0 for name in OUTPUTS)
    figures["undefined_samples"] = sum(
        sample(name, at - SETTLE) is None for at in clock_rises if at - SETTLE > reset_rises[0] for name in OUTPUTS
    )

    # each run of busy
    tload_pulses = pulses(found["tload"], stop)
    for number, (rise, fall) in enumerate(pulses(found["busy"], stop), start=1):
        key = f"run{number}_"
        earlier = [at for at in start_rises if at < rise]
        figures[key + "start_cycles"] = cycles(clock_rises, earlier[-1], rise) if earlier else None
        figures[key + "ended"] = int(fall < stop)
        figures[key + "busy_cycles"] = cycles(clock_rises, rise, fall) if fall < stop else None
        figures[key + "cut_by_reset"] = int(any(0 <= fall - at <= SAME_EDGE for at in reset_falls))
        figures["starts_while_busy"] += sum(rise < at < fall for at in start_rises)
        loads = [pulse for pulse in tload_pulses if rise <= pulse[0] <= fall]
        figures[key + "tload_pulses"] = len(loads)
        if loads:
            figures[key + "tload_delay_cycles"] = cycles(clock_rises, rise, loads[0][0])
            figures[key + "tload_cycles"] = cycles(clock_rises, loads[0][0], loads[0][1]) if loads[0][1] < stop else None
        if fall < stop:
            figures[key + "done"] = int(any(abs(at - fall) <= SAME_EDGE for at, rising in found["done"] if rising))
            figures[key + "pass"] = sample("pass", min(fall + SETTLE, stop))
            figures[key + "uv_at_end"] = sample("uv", fall - SETTLE)
            figures[key + "ov_at_end"] = sample("ov", fall - SETTLE)

    # each fall of done, counted from the start that cleared it
    for number, (at, _) in enumerate([edge for edge in found["done"] if not edge[1]], start=1):
        earlier = [start for start in start_rises if start < at]
        figures[f"done{number}_fall_cycles"] = cycles(clock_rises, earlier[-1], at) if earlier else None

    # each reset after power-up: outputs low before the next clock edge, and held low
    for number, at in enumerate(reset_falls, start=1):
        release = next((rise for rise in reset_rises if rise > at), stop)
        cleared = at
        for name in OUTPUTS:
            falls = [edge for edge, rising in found[name] if not rising and edge >= at]
            if sample(name, at) != 0 and not falls:
                cleared = stop
            elif sample(name, at) != 0:
                cleared = max(cleared, falls[0])
        figures[f"reset{number}_clear_cycles"] = cycles(clock_rises, at, cleared)
        figures[f"reset{number}_outputs_high"] = sum(sample(name, release - SETTLE) != 0 for name in OUTPUTS)
    return figures


def compare(figures, expected):
    """Failed checks as (name, measured, expected); a figure that is missing fails its check."""
    return [(name, figures.get(name), value) for name, value in expected.items() if figures.get(name) != value]
