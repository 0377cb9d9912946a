// Wake regulator behavioural model

`include "constants.vams"
`include "disciplines.vams"

// smooth ramp, zero below and x above, with a knee of width w
`define RAMP(x, w) ((x) > 0 ? (x) + (w) * ln(1 + exp(-(x) / (w))) : (w) * ln(1 + exp((x) / (w))))

// smooth step from 0 to 1 around zero
`define STEP(x, w) (0.5 * (1 + tanh((x) / (w))))

module wake_ldo_model(vin, vccd, vss, vout, vset, en, tload, uv, ov);

inout vin, vccd, vss, vout, vset, en, tload, uv, ov;
electrical vin, vccd, vss, vout, vset, en, tload, uv, ov;

// Miller node, pass-gate drive and the state of the control logic
electrical a, gate, control, bias, delay, driven, woken, under, over;

// output level; the defaults are a fit at tt
parameter real output_offset = 0.003 from [-0.5:0.5];
parameter real reference_current = 5e-3 from (0:inf);
parameter real node_a_reference = 0.51 from [0:5];
parameter real supply_reference = 3.3 from (0:10];
parameter real node_a_supply_shift = 0.45 from [0:2];

// control device and Miller capacitor
parameter real miller_cap = 5.1e-12 from (0:inf);
parameter real control_sink = 17.8e-6 from (0:inf);
parameter real control_gm_per_amp = 5.25 from (0:100];
parameter real node_a_conductance = 1e-6 from [0:inf);
parameter real node_a_cap = 0.08e-12 from [0:inf);
parameter real control_coupling = 0.77 from [0:1);
parameter real control_time = 21e-9 from (0:inf);

// pass device, loop gain and second pole
parameter real pass_gm = 0.039 from (0:inf);
parameter real pass_gm_exponent = 0.53 from [0:0.95];
parameter real second_pole_time = 1.8e-9 from [0:inf);
parameter real second_pole_exponent = 0.2 from [-2:2];
parameter real pass_floor_current = 18e-3 from (0:inf);
parameter real pass_saturation_voltage = 0.3 from (0:inf);
parameter real output_cap = 0.5e-12 from [0:inf);

// vccd level at which the enable translator's detector releases the latch, tt at 3.3 V
parameter real vccd_threshold = 0.82 from [0:5];

// vin level at which the enable translator's low-vin detector releases the latch, tt with vccd at 1.8 V
parameter real vin_threshold = 2.18 from [0:5];

// bias start-up, ready delay and wake boost
parameter real bias_time = 63e-9 from (0:inf);
parameter real ready_time = 36e-9 from (0:inf);
parameter real pass_delay = 100e-9 from (0:inf);
parameter real wake_boost = 16.7e-6 from [0:inf);

// window comparator
parameter real undervoltage_ratio = 0.9408 from (0:2);
parameter real overvoltage_ratio = 1.059 from (0:2);
parameter real window_hysteresis = 0.0166 from [0:0.5];
parameter real flag_rise_time = 113e-9 from (0:inf);
parameter real flag_fall_time = 84e-9 from (0:inf);

// supply currents and test load
parameter real quiescent_current = 185e-6 from [0:inf);
parameter real quiescent_per_load = -0.0042 from [-1:1];
parameter real shutdown_current = 0.44e-9 from [0:inf);
parameter real set_current = 3.1e-6 from [0:inf);
parameter real test_load_resistance = 451 from (0:inf);
parameter real port_leak = 1e-10 from (0:inf);

real enabled, ready, passing, sinks, boost, shift, drive, control_current, demand, available, pass, pole_time, base;
real biased, gate_reference, upper, lower, under_target, over_target, weight, flag;
real state_cap, logic, logic_high;

analog begin
    state_cap = 1e-12;
    logic = 0.02;
    logic_high = V(vccd, vss);

    // enable, held off while vccd is absent or vin is low, and bias start-up
    enabled = `STEP(logic_high - vccd_threshold, logic) * `STEP(V(vin, vss) - vin_threshold, logic)
        * `STEP(V(en, vss) - 0.5 * logic_high, logic);
    I(bias, vss) <+ state_cap * ddt(V(bias, vss));
    I(bias, vss) <+ state_cap / bias_time * enabled * (V(bias, vss) - 1);
    I(bias, vss) <+ state_cap / 1e-9 * (1 - enabled) * V(bias, vss);

    // ready after a charge time that follows the bias
    I(delay, vss) <+ state_cap * ddt(V(delay, vss));
    I(delay, vss) <+ -state_cap / ready_time * enabled * V(bias, vss) * (1 - `STEP(V(delay, vss) - 1.2, logic));
    I(delay, vss) <+ state_cap / 1e-9 * (1 - enabled) * V(delay, vss);
    ready = `STEP(V(delay, vss) - 1, logic);

    // pass gate pulled down from vin by the driver after ready
    I(driven, vss) <+ state_cap * ddt(V(driven, vss));
    I(driven, vss) <+ -state_cap / pass_delay * ready * (1 - `STEP(V(driven, vss) - 1.2, logic));
    I(driven, vss) <+ state_cap / 1e-9 * (1 - ready) * V(driven, vss);
    passing = `STEP(V(driven, vss) - 1, logic);

    // wake latch, set on the first entry into the window
    I(woken, vss) <+ state_cap * ddt(V(woken, vss));
    I(woken, vss) <+ state_cap / 1e-9 * enabled * (1 - `STEP(V(under, vss) - 0.5, 0.05)) * (V(woken, vss) - 1);
    I(woken, vss) <+ state_cap / 1e-9 * (1 - enabled) * V(woken, vss);
    boost = wake_boost * enabled * ready * (1 - V(woken, vss));

    // control gate, which follows the output through its gate capacitance and relaxes to the replica
    // The wake sink lowers the gate by the shift that lets the control device carry the boost as well.
    shift = 2 * (sqrt(1 + wake_boost / control_sink) - 1) / control_gm_per_amp * boost / (wake_boost + 1e-12);
    I(vout, control) <+ control_coupling * state_cap * ddt(V(vout, control));
    I(control, vss) <+ (1 - control_coupling) * state_cap * ddt(V(control, vss));
    I(control, vss) <+ state_cap / control_time * (V(control, vss) - ready * (V(vset, vss) + output_offset - shift));

    // control device into node a, square law with a smooth turn-off
    sinks = (control_sink + boost) * V(bias, vss);
    drive = `RAMP(1 + 0.5 * control_gm_per_amp * (V(vout, vss) - V(control, vss)), 0.05);
    control_current = control_sink * V(bias, vss) * drive * drive;

    // charge balance of node a
    I(a, vout) <+ miller_cap * ddt(V(a, vout));
    I(vout, a) <+ control_current;
    I(a, vss) <+ sinks * ready;
    I(a, vss) <+ node_a_conductance * (V(a, vss) - node_a_reference);
    I(a, vss) <+ node_a_cap * ddt(V(a, vss));
    I(a, vout) <+ 1e-3 * (1 - ready) * V(a, vout);
    I(a, vss) <+ 1e-3 * (`RAMP(V(a, vin), 0.02) - `RAMP(0.05 - V(a, vss), 0.02));

    // pass current from the gate drive
    gate_reference = node_a_reference + node_a_supply_shift * (V(vin, vss) - supply_reference);
    base = 1 + (1 - pass_gm_exponent) * pass_gm * (gate_reference - V(gate, vss)) / reference_current;
    demand = reference_current * pow(`RAMP(base, 0.01), 1 / (1 - pass_gm_exponent));
    available = pass_floor_current * tanh(`RAMP(V(vin, vout), 0.01) / pass_saturation_voltage) + 1e-12;
    pass = passing * demand / pow(1 + pow(demand / available, 8), 0.125);

    // second pole between node a and the pass gate
    // The pole time sets the conductance rather than the capacitance, because a capacitance that
    // follows the state stalls the time step.
    pole_time = second_pole_time * pow(`RAMP(demand / reference_current, 0.01) + 1e-3, second_pole_exponent) + 1e-12;
    I(gate, vss) <+ state_cap / pole_time * (V(gate, vss) - V(a, vss));
    I(gate, vss) <+ state_cap * ddt(V(gate, vss));

    // charge balance of the output
    I(vin, vout) <+ pass;
    I(vout, vss) <+ output_cap * ddt(V(vout, vss));
    I(vout, vss) <+ `STEP(V(tload, vss) - 0.5 * logic_high, logic) * V(vout, vss) / test_load_resistance;

    // window comparator with its hysteresis and delays, parked as undervoltage while disabled
    lower = undervoltage_ratio * V(vset, vss) + window_hysteresis * (V(under, vss) - 0.5);
    upper = overvoltage_ratio * V(vset, vss) - window_hysteresis * (V(over, vss) - 0.5);
    // A stage reads undervoltage, and never overvoltage, until its bias is within 5%.
    biased = `STEP(V(bias, vss) - 0.95, 0.01);
    under_target = 1 - biased * (1 - `STEP(lower - V(vout, vss), 2e-3));
    over_target = biased * `STEP(V(vout, vss) - upper, 2e-3);
    weight = `STEP(under_target - V(under, vss), 0.05);
    I(under, vss) <+ state_cap * ddt(V(under, vss));
    I(under, vss) <+ enabled * state_cap * (V(under, vss) - under_target) * (weight / flag_rise_time + (1 - weight) / flag_fall_time);
    I(under, vss) <+ (1 - enabled) * state_cap / 1e-9 * (V(under, vss) - 1);
    weight = `STEP(over_target - V(over, vss), 0.05);
    I(over, vss) <+ state_cap * ddt(V(over, vss));
    I(over, vss) <+ enabled * state_cap * (V(over, vss) - over_target) * (weight / flag_rise_time + (1 - weight) / flag_fall_time);
    I(over, vss) <+ (1 - enabled) * state_cap / 1e-9 * V(over, vss);

    // drive the flags on vccd
    flag = `STEP(V(under, vss) - 0.5, 0.02);
    I(uv, vss) <+ (V(uv, vss) - flag * logic_high) / 100;
    flag = `STEP(V(over, vss) - 0.5, 0.02);
    I(ov, vss) <+ (V(ov, vss) - flag * logic_high) / 100;

    // supply currents
    I(vin, vss) <+ V(bias, vss) * (quiescent_current + quiescent_per_load * pass) + shutdown_current;
    I(vset, vss) <+ V(bias, vss) * set_current;

    // leak on every port, so that a disabled model leaves no node floating
    I(vin, vss) <+ port_leak * V(vin, vss);
    I(vccd, vss) <+ port_leak * V(vccd, vss);
    I(vout, vss) <+ port_leak * V(vout, vss);
    I(vset, vss) <+ port_leak * V(vset, vss);
    I(en, vss) <+ port_leak * V(en, vss);
    I(tload, vss) <+ port_leak * V(tload, vss);
    I(uv, vss) <+ port_leak * V(uv, vss);
    I(ov, vss) <+ port_leak * V(ov, vss);
    I(bias, vss) <+ port_leak * V(bias, vss);
    I(delay, vss) <+ port_leak * V(delay, vss);
    I(driven, vss) <+ port_leak * V(driven, vss);
    I(woken, vss) <+ port_leak * V(woken, vss);
    I(control, vss) <+ port_leak * V(control, vss);
end

endmodule
