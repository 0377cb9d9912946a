# Design notes

Each failure met while the blocks were designed is kept here with its cause and its fix. The figures come from schematic simulations at tt unless a row names another corner.

## Enable translator, bias reference and test load

| Failure | Cause | Fix |
|---|---|---|
| Resistors came out at a sixth of their intended value | res_high_po is about 340 ohm per square at tt with its end resistance, not 2 kohm | Resistors sized from simulated values (w=0.69 is about 500 ohm/um, w=5.73 l=4 is 300 ohm) |
| Bias took 174 ns to reach 5% with a long tail | l=4 PMOS mirrors put about 200 fF on `pbias`, which 1 uA charges slowly | Unit devices cut to 1/2 um PMOS and 1/1 um NMOS, start-up near 50 ns |
| `ready` rose 4 ns after enable, during a fivefold current overshoot | A 1/0.5 um kick device, and `ready` taken straight from the sense node | Kick cut to 0.42/2 um and `ready` delayed by a MIM capacitor charged from a bias copy |
| A short disable could leave the sense node low | Only the weak pull-up raised `s`, so a re-enable saw no kick while the ready delay still read charged | `XP15` parks `s` high and `XN14` clears the delay while disabled; a re-enable after 20 ns off starts and raises `ready` as from cold |
| `meas` in the control block failed on `{vdd}/2` | Parameters are not vectors in the control block | Thresholds taken from `v(vin)[0]` and `v(vccd)[0]` |

The margin of `ready` over `start_ns` is smallest at fast_hot (15 ns), because the overshoot decays no faster there while the larger current charges the delay capacitor sooner.

## Window comparator and test sequencer

| Failure | Cause | Fix |
|---|---|---|
| Comparators drew no current | The bias diode sat on an internal node, not on the `ib_comp` port | Diode drain and gate on the port |
| Hysteresis varied from 2 to 22 mV over mismatch, and a 45 mV step took 300 to 650 ns | Cross-coupled PMOS loads with a ratio of 1.05 depend on load matching, and the losing side swings to `vin` | Plain diode loads, hysteresis from switched 60 nA sinks |
| Window centre shifted by 0.4% | The hysteresis current was switched in on one side only | A matching sink on the other side, switched by the inverse output |
| `uv` and `wake` fell 1 ns after enable, before the bias was up | The stage output was parked low, read as "not below" and floated there | The uv stage reports "inside" and the ov stage "under", parked low and high |
| 18 uA from `vin` with the output in the window | The ov stage sat with its minus side on, which runs the output mirror at full current | Inputs swapped so both stages sit with the plus side on |
| `wake` released 58 ns after `vout` entered the window, and the output peaked at 2.07 V in a wake | The uv tap lagged the ramp by 21 ns through 112 kohm of ladder into the gate load, and the stage was slow | 450 fF MIM across the top of the ladder, more tail and mirror current |
| Second sequencer failed to start | libvvp can run once per process | One sequencer, and the testbench selects the regulator under test |
| Bits printed as the raw `pass` voltage | In an ngspice control block `>` redirects output | Compare with `gt` |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The system bench failed with "This VVP simulation has already run and can not be reused" | With `.meas` lines in the netlist and `run` in the control block, ngspice in batch mode ran the transient twice, and Icarus cannot start a second time in one process | Every measurement sits in the control block after `run` |
| A 0.1 mA tile source drove a cold or disabled output below ground | An ideal current source keeps drawing at 0 V | The tile model `benches/include/tile_load.spice` fades its current below about 0.3 V |
