# Wake regulator

The wake regulator is a capless low-dropout regulator for SKY130, delivered as a hard macro. It brings up a power-gated accelerator tile from a 3.0 to 3.6 V supply to 1.8 V at 0.1 to 5 mA within 1 us of enable, and it needs no capacitor beyond the tile's own 100 pF. The loop is a flipped voltage follower whose loop gain is raised by a non-inverting gain stage, with a Miller capacitor from the output to that stage's input for pole splitting (chapter 4 of the thesis *Capacitor-less voltage regulators for particle-detector front-end electronics*, title given in translation).

```
 vccd domain                       vin domain (g5v0d10v5)
                 +-------------------+
 en ----------->| enable_translator |---- en_v, en_vb ----------------------------+
                 +-------------------+                                           |
                 +----------------+  ib_core, ib_shift, ib_comp, ready           |
                 | bias_reference |---+-----------+---------------+             |
                 +----------------+   |           |               |             |
                                      v           v               v             v
 vset ---------> +---------------+  vctrl  +------------------------+
                 | level_shifter |-------->| fvf_core               |-- vout --+--> tile
                 +---------------+         | pass, control, gain    |          |    100 pF
                                           | stage, driver, Cm,     |<- vsense-+    0.1-5 mA
                                           | release shunt, boost   |<- wake --+
                                           +------------------------+          |
 tload --------------------------------------------> test_load <---------------+
 uv, ov <------------------------------------------- window_comparator <-- vout, vset
 clk, rst_n, start --> test_sequencer (SystemVerilog) --> tload, busy, done, pass
```

## Results

Every figure below comes from a clean-clone run of `.ci/run` (`make test`) on 8 cores, which took 1215 s, and a second run at 1351 s gave the same figures. Every bench that holds the loop core simulates its extracted layout (`layout/fvf_core.tcl`) with the other blocks from their schematic netlists, and `bias_startup`, which holds only the enable translator and the bias reference, simulates schematics alone. All use the kit's transistor models, and the sequencer's RTL runs in Icarus. The output rows take the worst of 20 mismatch samples at each corner. The corners are tt (3.3 V, 27 C, `vccd` 1.8 V), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high, `vccd` 1.6 V), fast_hot (ff, 3.6 V, 100 C, low, `vccd` 1.95 V) and sf_cold (sf, 3.0 V, 0 C, high, `vccd` 1.6 V), a crossing corner of the project.

| Figure | Limit | tt | slow_cold | fast_hot | sf_cold | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Lowest output, 0.1 to 5 mA, 3.0 to 3.6 V, mismatch | at least 1.746 V | 1.761 V | 1.759 V | 1.761 V | 1.758 V (1.751 V at 100 C) | extracted core | `regulation` |
| Highest output, same sweep | at most 1.854 V | 1.812 V | 1.807 V | 1.822 V | 1.810 V | extracted core | `regulation` |
| Set-voltage input current | at most 5 uA | 3.50 uA | 2.96 uA | 4.59 uA | 2.83 uA | extracted core | `regulation` |
| Undershoot, 0.5 to 5 mA in 10 ns | at most 300 mV | 187 mV | 191 mV | 228 mV | 195 mV | extracted core | `load_step` |
| Settling to 1%, worse edge | at most 200 ns | 123 ns | 156 ns | 184 ns | 165 ns | extracted core | `load_step` |
| Release peak, 5 to 0.5 mA | at most 1.908 V | 1.897 V | 1.907 V | 1.901 V | 1.896 V | extracted core | `load_step` |
| Release overshoot above the settled output | at most 54 mV | 108 mV | 122 mV | 110 mV | 107 mV | extracted core | `load_step` (not met) |
| Phase margin at 0.1 mA | at least 45 deg | 53.8 deg | 65.5 deg | 50.6 deg | 67.3 deg | extracted core | `stability` |
| Phase margin at 5 mA | at least 45 deg | 60.4 deg | 54.6 deg | 68.3 deg | 51.6 deg | extracted core | `stability` |
| Driver loop margin at 0.1 mA | at least 45 deg | 118.6 deg | 125.7 deg | 142.1 deg | 127.6 deg | extracted core | `stability` |
| Driver loop margin at 5 mA | at least 45 deg | 63.0 deg | 55.7 deg | 101.5 deg | 53.7 deg | extracted core | `stability` |
| Wake to within 2%, 0.1 mA | at most 1000 ns | 530 ns | 704 ns | 380 ns | 737 ns | extracted core | `wake` |
| Wake to within 2%, 5 mA | at most 1000 ns | 507 ns | 724 ns | 319 ns | 774 ns | extracted core | `wake` |
| Highest output in a wake or re-enable | at most 1.908 V | 1.819 V | 1.804 V | 1.851 V | 1.802 V | extracted core | `wake` |
| Bias start-up to within 5% | at most 400 ns | 22 ns | 64 ns | 36 ns | 38 ns | schematic | `bias_startup` |
| Quiescent current, all supply pins | at most 200 uA | 194.9 uA | | | | extracted core | `quiescent` |
| Disabled current at 100 C, all supply pins | at most 1000 nA | 3.8 nA | 2.0 nA | 9.3 nA | 14.6 nA | extracted core | `shutdown` |
| Disabled `vset` current at 100 C | at most 10 nA | 0.14 nA | 0.06 nA | 0.32 nA | 0.69 nA | extracted core | `shutdown` |
| Output after a 10 ns low pulse on `en` | at least 1.746 V | 1.787 V | 1.783 V | 1.789 V | 1.783 V | extracted core | `en_glitch` |
| Test bit, working regulator | 1 | 1 | 1 | 1 | 1 | extracted core | `test_mode` |
| Test bit, output held at 1.62 V | 0 | 0 | 0 | 0 | 0 | extracted core | `test_mode` |
| Test-load current | 3.0 to 4.9 mA | 3.97 mA | 3.52 mA | 4.45 mA | 3.59 mA | extracted core | `test_mode` |
| Whole circuit, worst output error | at most 3% | 1.01% | 1.54% | 1.51% | 1.18% | extracted core | `system` |
| Supply rejection at 100 kHz, 5 mA (stretch) | at least 30 dB | 36.6 dB | | | | extracted core | `supply_rejection` |

The drawn core's own configuration, `signoff/fvf_core.toml`, passes DRC with the kit's KLayout deck and Magic's rules, LVS, its planted layout fault and its 5 mA margin on the extracted core. The mismatch rows of the corner crossings document and the crossing rows with their own supply or temperature are judged in the same run, and the rows that are not met stand in `signoff/pending` with their figures.

The plots below come from the tt runs of the same sign-off run, drawn by `python3 measure/plots.py build/signoff/ldo/spec` from the tables that the benches leave in their run folders.

![Wake from enable at tt](doc/wake_tt.png)

![Load step at tt](doc/load_step_tt.png)

![Return ratio at tt](doc/loop_gain_tt.png)

The release overshoot and seven mismatch rows are simulated and not met. `signoff/pending` lists them with their figures, with the crossing and review cases that are not mended yet, and with every part that is not built yet: the Verilog-A model, the sequencer's own bench and its OpenROAD flow, and two planted faults.

## Ports

| Port | Level | Function |
|---|---|---|
| `vin` | 3.0 to 3.6 V | Analog supply |
| `vccd` | 1.60 to 1.95 V | Always-on logic supply for `en`, `tload`, `uv` and `ov` |
| `vss` | 0 V | Ground |
| `vset` | 1.8 V | Set voltage from the chip's reference, at most 5 uA enabled and 10 nA disabled |
| `vout` | 1.8 V | Regulated output to the tile |
| `en` | vccd | Enable, active high. A low pulse of 35 ns or longer disables the regulator, and one of 10 ns or shorter is ignored |
| `tload` | vccd | Switches the 4 mA test load on, active high |
| `uv` | vccd | High while the output is below 0.94 times `vset`, and while disabled |
| `ov` | vccd | High while the output is above 1.06 times `vset` |

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with XSPICE `d_cosim` and its Icarus bridge, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3 (the Python packages in `requirements.txt` are installed by both commands below), and `signoff`, the project's sign-off command (`signoff help`). `signoff` runs every bench at every corner and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up. The first runs the whole circuit (wake, load steps and a production test through the sequencer) at the typical corner and prints its figures:

```
make typical
```

The second is the test command that continuous integration runs. It builds the sequencer and the loop core's layout, runs the measurement tests, and runs `signoff run` on `signoff/ldo.toml` and `signoff/fvf_core.toml` over every corner:

```
make test
```

`make layout` draws the loop core into `build/layout/` with Magic and extracts it to `build/extracted/fvf_core.spice`, and `make plot` redraws `doc/fvf_core_layout.png` from it.

`.ci/run` installs the system packages that are missing and then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit for each block, and the top level `wake_ldo` |
| `rtl/` | The production-test sequencer in SystemVerilog |
| `layout/` | The Magic script that draws the loop core, its make rules and the plot script |
| `benches/` | ngspice testbenches, one for each figure group, and shared subcircuits in `benches/include/` |
| `measure/` | Python measurements that turn bench output into figures (phase margin, settling, worst case) |
| `tests/` | Tests of the measurements |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Block descriptions, the design review and the design notes |
