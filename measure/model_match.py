#!/usr/bin/env python3
"""Verilog-A model of the regulator, fitted to its transistors and compared on the load step."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_figures  # noqa: E402
import model_fit  # noqa: E402
import settling  # noqa: E402
import stability  # noqa: E402
from loop_bench import simulate  # noqa: E402
from spicedata import MeasureError, need, read_figures, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"
TOP = ROOT / "cells" / "wake_ldo.spice"
OSDI = ROOT / "build" / "model" / "wake_ldo.osdi"
MODULE = "wake_ldo_model"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
LIGHT_LEVEL = "iload_dc=0.1m"
READY_SAVE = ("save v(vout) v(en) v(vccd)\n", "save v(vout) v(en) v(vccd) v(vin) v(xdut.ready)\n")


def compose(deck, includes, swap=None, edits=()):
    """A deck with includes put after its title, its own includes made absolute, and its edits made.

    swap maps an included file to another, which is how the model takes the transistors' place.
    Each edit is (old, new) and must match exactly once.
    """
    swap = swap or {}
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = Path(match[1].strip("'\""))
            if not target.is_absolute() and (deck.parent / target).is_file():
                target = (deck.parent / target).resolve()
            line = f".include {swap.get(target, target)}"
        body.append(line)
    text = "\n".join([lines[0], *(f".include {path}" for path in includes), *body]) + "\n"
    for old, new in edits:
        if text.count(old) != 1:
            raise MeasureError(f"{deck.name}: expected '{old}' once, found it {text.count(old)} times")
        text = text.replace(old, new)
    return text


def shunt_copy_removed(deck):
    """Edits that replace the load-step deck's copy of the release shunt, which reads a core node and a kit
    transistor that the model has neither of, by an open circuit."""
    lines = deck.read_text().splitlines()
    edits = []
    for prefix, replacement in (("eshunt_gate ", "vshunt_gate shunt_gate 0 0"), ("xshunt_copy ", "rshunt_copy shunt_in 0 1e12")):
        found = [line for line in lines if line.startswith(prefix)]
        if len(found) != 1:
            raise MeasureError(f"{deck.name}: expected one line starting '{prefix.strip()}', found {len(found)}")
        edits.append((found[0], replacement))
    return edits


def run(folder, name, text):
    """Run a deck in a folder of its own, so that its log is that folder's run.log."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    simulate(place, "run", text)
    return place, read_figures(place / "run.log")


def split_port(netlist, cell, port, net, name):
    """The top level with one port of one block moved to a net of its own, which becomes a port.

    The blocks' port lists come from the run's netlist, so the variant follows every change of the cells.
    """
    ports = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            ports = [word.lower() for word in words[2:]]
    if not ports or port not in ports:
        raise MeasureError(f"the netlist holds no {cell} with a port {port}")
    position = ports.index(port) + 1
    lines = []
    moved = 0
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "wake_ldo":
            line = " ".join([words[0], name, *words[2:], net])
        elif words and words[0].lower().startswith("x") and words[-1].lower() == cell:
            words[position] = net
            line = " ".join(words)
            moved += 1
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        lines.append(line)
    if moved != 1:
        raise MeasureError(f"expected one {cell} in the top level, found {moved}")
    return "\n".join(lines) + "\n"


def run_split(folder, name, deck, cells, netlist, cell, port, net, variant):
    """Run a fit deck that holds the top level with one block port on a net of its own."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{variant}.spice").write_text(split_port(netlist, cell, port, net, variant))
    text = compose(deck, cells).replace(f".include {variant}.spice", f".include {place / (variant + '.spice')}")
    return run(folder, name, text)


def header_parameter(header, name):
    """A numeric .param of the run's header."""
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in header.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match[1])
    raise MeasureError(f"{header}: no .param {name}")


def model_header(header, folder):
    """The run's header without the kit, which the model needs no part of."""
    kept = [line for line in header.read_text().splitlines()
            if not line.lower().lstrip().startswith((".include", ".lib"))]
    path = folder / "model_header.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def model_wrapper(parameters, folder):
    """A wake_ldo subcircuit that holds the model with the fitted parameters."""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    path = folder / "wake_ldo_model.spice"
    path.write_text("* Fitted model in place of the transistors\n"
                    ".subckt wake_ldo vin vccd vss vout vset en tload uv ov\n"
                    "nmodel vin vccd vss vout vset en tload uv ov fitted\n"
                    ".ends wake_ldo\n"
                    f".model fitted {MODULE} {values}\n")
    return path


def fit(folder, header, netlist):
    """Every model parameter from block simulations of the transistors at this corner."""
    cells = [header, netlist]
    parameters = {}

    # operating points and the load sweep to the floor
    print("fitting: operating points", file=sys.stderr)
    place, op = run(folder, "fit_operating", compose(MODEL / "fit_operating.sp", cells))
    names = ["light_vout_v", "light_a_v", "light_vin_a", "light_vset_a", "light_wake_v", "light_ready_v",
             "heavy_vout_v", "heavy_a_v", "heavy_vin_a", "heavy_vset_a", "heavy_vset_v", "heavy_wake_v",
             "shifted_a_v", "test_vout_v", "test_vin_a", "off_vin_a", "off_vset_a"]
    (light_vout, light_a, light_vin, light_vset, light_wake, light_ready, heavy_vout, heavy_a, heavy_vin,
     heavy_vset, heavy_vset_v, heavy_wake, shifted_a, test_vout, test_vin, off_vin, off_vset) = need(op, names)
    if max(light_wake, heavy_wake) > 0.5 * light_ready or light_ready < 1:
        raise MeasureError("the operating point holds the wake boost on or ready low, so it is not the regulating state")
    levels, (sweep,) = read_table(place / "floor.dat", 1)
    parameters["pass_floor_current"] = model_fit.floor_current(levels, sweep)

    # loop response at both loads by Tian's method
    print("fitting: loop response at 0.5 and 5 mA", file=sys.stderr)
    place, _ = run(folder, "fit_loop", compose(BENCHES / "stability.sp", cells, edits=[(LIGHT_LEVEL, "iload_dc=0.5m")]))
    light_margin, light_crossing = stability.measure(place / "tian_light.dat")
    heavy_margin, heavy_crossing = stability.measure(place / "tian_heavy.dat")

    # node a against the opened sense pin
    print("fitting: slew of node a", file=sys.stderr)
    place, slew = run_split(folder, "fit_slew", MODEL / "fit_slew.sp", cells, netlist, "fvf_core", "vsense", "vsense",
                            "wake_ldo_sense")
    small_at, large_at = need(slew, ["small_step_s", "large_step_s"])
    time, (sense_pin, node_a, control_gate) = read_table(place / "slew.dat", 3)
    control = model_fit.slew_response(time, sense_pin, node_a, control_gate, small_at, large_at)
    miller = model_fit.MILLER_CAP
    a_cap = control["node_a_cap"]
    sink = control["control_sink"]
    gm_per_amp = control["control_gm_per_amp"]
    coupling = control["control_coupling"]
    control_time = control["control_time"]

    # bias start-up and ready delay
    print("fitting: bias start-up", file=sys.stderr)
    place, bias = run(folder, "fit_bias", compose(BENCHES / "bias_startup.sp", cells))
    start = settling.enable_times(place, [("start", "startup.dat")], 5.0)["start_ns"] * 1e-9
    ready = need(bias, ["ready_ns"])[0] * 1e-9
    parameters["bias_time"], parameters["ready_time"] = model_fit.bias_times(start, ready)

    # window comparator
    print("fitting: window comparator", file=sys.stderr)
    _, figures = run_split(folder, "fit_window", MODEL / "fit_window.sp", cells, netlist,
                           "window_comparator", "vout", "vwindow", "wake_ldo_window")
    parameters.update(model_fit.window(figures))

    # transistor wake, for the wake ramp and the wake comparison
    print("fitting: wake ramp", file=sys.stderr)
    # read ready as well, which the model's run has no net for
    ready_probe = ("let cold_end_s = 2.2e-6\n",
                   "let cold_end_s = 2.2e-6\nmeas tran cold_ready_s when v(xdut.ready)=v(vin)[0]/2 rise=1\n")
    place, _ = run(folder, "transistor_wake", compose(MODEL / "wake_cold.sp", cells,
                                                             edits=[ready_probe, READY_SAVE]))
    wake_ns = settling.enable_times(place, [("cold", "wake_cold.dat")], 2.0)["cold_ns"]
    enable, ready_at = need(read_figures(place / "run.log"), ["cold_enable_s", "cold_ready_s"])
    time, (vout,) = read_table(place / "wake_cold.dat", 1)
    ramp = model_fit.ramp_rate(time[time >= enable], vout[time >= enable])
    parameters["pass_delay"] = model_fit.rise_after(time, vout, ready_at)
    boost = ramp * miller - sink
    if boost < 0:
        raise MeasureError(f"the wake ramp of {ramp / 1e6:.3g} V/us is slower than the unboosted slew of node a")

    # loop gain and second pole from the crossings and margins
    zero_gm = gm_per_amp * sink
    shape = (zero_gm, 1e-9, miller, a_cap, coupling, control_time)
    heavy_gm, heavy_pole = model_fit.loop_from_margin(heavy_crossing, heavy_margin, *shape)
    light_gm, light_pole = model_fit.loop_from_margin(light_crossing, light_margin, *shape)
    exponent = model_fit.power_exponent(light_gm, heavy_gm)
    light_offset = model_fit.gate_offset(model_fit.LIGHT_LOAD, heavy_gm, exponent)
    conductance = model_fit.node_a_conductance(light_vout, heavy_vout, light_offset, sink, gm_per_amp)
    pole_exponent = model_fit.pole_exponent(light_pole, heavy_pole)

    # supply currents and the test load
    light_quiescent = light_vin - model_fit.LIGHT_LOAD - light_vset
    heavy_quiescent = heavy_vin - model_fit.HEAVY_LOAD - heavy_vset
    per_load = (heavy_quiescent - light_quiescent) / (model_fit.HEAVY_LOAD - model_fit.LIGHT_LOAD)

    parameters.update({
        "output_offset": heavy_vout - heavy_vset_v,
        "reference_current": model_fit.HEAVY_LOAD,
        "node_a_reference": heavy_a,
        "supply_reference": header_parameter(header, "vdd"),
        "node_a_supply_shift": max((heavy_a - shifted_a) / 0.3, 0.0),
        "miller_cap": miller,
        "control_sink": sink,
        "control_gm_per_amp": gm_per_amp,
        "node_a_conductance": conductance,
        "node_a_cap": a_cap,
        "control_coupling": coupling,
        "control_time": control_time,
        "pass_gm": heavy_gm,
        "pass_gm_exponent": exponent,
        "second_pole_time": heavy_pole,
        "second_pole_exponent": pole_exponent,
        "wake_boost": boost,
        "quiescent_current": max(light_quiescent - per_load * model_fit.LIGHT_LOAD, 0.0),
        "quiescent_per_load": per_load,
        "shutdown_current": max(off_vin + off_vset, 0.0),
        "set_current": heavy_vset,
        "test_load_resistance": test_vout / (test_vin - light_vin),
    })
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"the fit gave no finite value for {name}")

    # report what the fit saw
    print(f"loop_light_margin_deg = {light_margin:.3f}")
    print(f"loop_light_crossing_mhz = {light_crossing / 1e6:.4f}")
    print(f"loop_heavy_margin_deg = {heavy_margin:.3f}")
    print(f"loop_heavy_crossing_mhz = {heavy_crossing / 1e6:.4f}")
    print(f"slew_v_per_us = {sink / (miller + a_cap) / 1e6:.4f}")
    print(f"slew_misfit = {control['slew_misfit']:.4f}")
    print(f"wake_ramp_v_per_us = {ramp / 1e6:.4f}")
    print(f"wake_transistor_ns = {wake_ns:.3f}")
    return parameters, wake_ns


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"Error: {missing} is not set, so this runs only under signoff", file=sys.stderr)
        return 1
    try:
        for path in (header, netlist, OSDI, TOP):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file (make model builds the compiled model)")

        # fit the model to the transistors
        parameters, wake_transistor_ns = fit(folder, header, netlist)
        for name, value in parameters.items():
            print(f"parameter {name} {value:.6g}", file=sys.stderr)
        model_cells = [model_header(header, folder)]
        swap = {TOP.resolve(): model_wrapper(parameters, folder)}

        # load step on the transistors and on the model
        print("comparing: load step", file=sys.stderr)
        place, _ = run(folder, "transistor_step", compose(BENCHES / "load_step.sp", [header, netlist]))
        transistor = settling.load_step(place, "load_step.dat")
        place, _ = run(folder, "model_step", compose(BENCHES / "load_step.sp", model_cells, swap,
                                                     edits=shunt_copy_removed(BENCHES / "load_step.sp")))
        model = settling.load_step(place, "load_step.dat")
        transistor_mv, model_mv = transistor["undershoot_mv"], model["undershoot_mv"]
        print(f"undershoot_transistor_mv = {transistor_mv:.3f}")
        print(f"undershoot_model_mv = {model_mv:.3f}")
        print(f"release_peak_transistor_v = {transistor['peak_v']:.5f}")
        print(f"release_peak_model_v = {model['peak_v']:.5f}")
        print(f"undershoot_error_pct = {model_figures.error_pct(model_mv, transistor_mv):.3f}")

        # cold wake on the model
        print("comparing: cold wake", file=sys.stderr)
        place, _ = run(folder, "model_wake", compose(MODEL / "wake_cold.sp", model_cells, swap))
        wake_model_ns = settling.enable_times(place, [("cold", "wake_cold.dat")], 2.0)["cold_ns"]
        print(f"wake_model_ns = {wake_model_ns:.3f}")
        print(f"wake_error_pct = {model_figures.error_pct(wake_model_ns, wake_transistor_ns):.3f}")

        # duty-cycled wake pattern
        print("model: duty-cycled wake pattern", file=sys.stderr)
        place, figures = run(folder, "model_duty", compose(MODEL / "duty_wake.sp", model_cells, swap))
        logic = need(figures, ["logic_level"])[0]
        time, (enable, light, heavy) = read_table(place / "duty_wake.dat", 3)
        light_ns = np.array(model_figures.wake_times(time, enable, light, logic / 2)) * 1e9
        heavy_ns = np.array(model_figures.wake_times(time, enable, heavy, logic / 2)) * 1e9
        if min(len(light_ns), len(heavy_ns)) < 10:
            raise MeasureError(f"the pattern holds {len(light_ns)} enables, at least 10 are needed")
        for load, values in (("0.1 mA", light_ns), ("5 mA", heavy_ns)):
            print(f"wake times at {load}: " + ", ".join(f"{value:.0f}" for value in values) + " ns", file=sys.stderr)
        print(f"duty_enables = {len(light_ns)}")
        print(f"duty_light_worst_ns = {light_ns.max():.3f}")
        print(f"duty_heavy_worst_ns = {heavy_ns.max():.3f}")
        print(f"duty_wake_worst_ns = {max(light_ns.max(), heavy_ns.max()):.3f}")

        # a thousand cycles of the clocked load
        print("model: clocked load", file=sys.stderr)
        place, figures = run(folder, "model_clock", compose(MODEL / "clocked_load.sp", model_cells, swap))
        start, end, period = need(figures, ["clock_start_s", "clock_end_s", "period_s"])
        cycles = round((end - start) / period)
        if cycles < 1000:
            raise MeasureError(f"the clocked run holds {cycles} cycles, not a thousand")
        time, (vout, _) = read_table(place / "clocked_load.dat", 2)
        lowest, highest = model_figures.extremes(time, vout, start, end + period)
        settled = settling.final_value(time, vout, start - 1e-6, start)
        print(f"clock_cycles = {cycles}")
        print(f"clock_vout_min_v = {lowest:.5f}")
        print(f"clock_vout_max_v = {highest:.5f}")
        print(f"clock_ringing_per_edge = {model_figures.ringing(time, vout, start, end, period, 0.01 * settled):.4f}")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
