# Wake regulator

The wake regulator is a capless low-dropout regulator for SKY130, delivered as a hard macro. It brings up a power-gated accelerator tile from a 3.0 to 3.6 V supply to 1.8 V at 0.1 to 5 mA within 1 us of enable, and it needs no capacitor beyond the tile's own 100 pF. The loop is a flipped voltage follower whose loop gain is raised by a non-inverting gain stage, with a Miller capacitor from the output to that stage's input for pole splitting (chapter 4 of the thesis *Capacitor-less voltage regulators for particle-detector front-end electronics*, title given in translation).

```
 vccd domain                       vin domain (g5v0d10v5)
                 +-------------------+
 en ----------->| enable_translator |---- en_v, en_vb ----------------------------+
                 +-------------------+                                           |
                 +----------------+  ib_core, ib_comp, ready                     |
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

Every figure below comes from a clean-clone run of `.ci/run` (`make typical`, then `make test`) at commit 6498ead on 8 cores, except the model rows, which come from `signoff sim signoff/ldo.toml model_match` at the five corners on commit fce5aa5 (the fit change that followed that run). Every bench that holds the loop core simulates its extracted layout (`layout/fvf_core.tcl`) with the other blocks from their schematic netlists, and `bias_startup` simulates schematics alone. All use the kit's transistor models, and the sequencer's RTL runs in Icarus. The output rows take the worst of 20 mismatch samples at each corner. The corners are tt (3.3 V, 27 C, `vccd` 1.8 V), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high, `vccd` 1.6 V), fast_hot (ff, 3.6 V, 100 C, low, `vccd` 1.95 V), and two crossings that the project added, sf_cold (sf, 3.0 V, 0 C, high, `vccd` 1.6 V) and fs_hot (fs, 3.6 V, 100 C, low, `vccd` 1.6 V). The datasheet (`doc/datasheet.md`) gives the spread over mismatch.

| Figure | Limit | tt | slow_cold | fast_hot | sf_cold | fs_hot | Bench |
|---|---|---|---|---|---|---|---|
| Lowest output, 0.1 to 5 mA, 3.0 to 3.6 V, mismatch (tt, slow_cold, fast_hot together) | at least 1.746 V | 1.780 V | | | 1.770 V (0 and 100 C) | | `regulation` |
| Highest output, same sweep | at most 1.854 V | 1.824 V | | | 1.814 V (0 and 100 C) | | `regulation` |
| Set-voltage input current | at most 5 uA | 3.05 uA | 2.48 uA | 4.25 uA | 2.52 uA | 4.26 uA | `regulation` |
| Undershoot, 0.5 to 5 mA in 10 ns | at most 300 mV | 186.7 mV | 195.5 mV | 212.2 mV | 200.2 mV | 213.0 mV | `load_step` |
| Settling to 1%, worse edge | at most 200 ns | 125 ns | 167 ns | 165 ns | 175 ns | 160 ns | `load_step` |
| Release peak, 5 to 0.5 mA | at most 1.908 V | 1.957 V | 1.963 V | 1.974 V | 1.953 V | 1.986 V | `load_step` (open) |
| Release overshoot above the settled output | at most 54 mV | 155 mV | 159 mV | 174 mV | 160 mV | 175 mV | `load_step` (out of reach) |
| Shunt charge in the step recovery | at most 1 pC | 0.05 pC | 0.06 pC | 0.07 pC | 0.06 pC | 0.05 pC | `load_step` |
| Lowest output, 0.1 to 5 mA in 10 ns | at least 1.5 V | 1.561 V | 1.557 V | 1.531 V | 1.541 V | 1.548 V | `light_step` |
| Settling to 1%, 0.1 and 5 mA, worse edge | at most 200 ns | 353 ns | 368 ns | 248 ns | 371 ns | 218 ns | `light_step` (out of reach) |
| Phase margin at 0.1 mA | at least 45 deg | 58.2 deg | 68.6 deg | 59.1 deg | 68.4 deg | 70.1 deg | `stability` |
| Phase margin at 5 mA | at least 45 deg | 58.2 deg | 51.9 deg | 69.0 deg | 48.4 deg | 71.3 deg | `stability` |
| Driver loop margin at 0.1 mA | at least 45 deg | 133.8 deg | 115.6 deg | 116.0 deg | 105.3 deg | 113.8 deg | `stability` |
| Driver loop margin at 5 mA | at least 45 deg | 52.9 deg | 50.9 deg | 69.4 deg | 49.9 deg | 72.9 deg | `stability` |
| Driver sink drain at 0.1 mA | at least 0.3 V | 1.35 V | 1.14 V | 1.19 V | 1.12 V | 1.12 V (0.59 V at 3.0 V) | `stability` |
| Wake to within 2%, 0.1 mA | at most 1000 ns | 513 ns | 724 ns | 327 ns | 771 ns | 212 ns | `wake` |
| Wake to within 2%, 5 mA | at most 1000 ns | 504 ns | 768 ns | 311 ns | 827 ns | 298 ns | `wake` |
| Re-enable after 40 ns off, 0.1 mA | at most 1000 ns | 353 ns | 562 ns | 258 ns | 574 ns | 243 ns | `wake` |
| Re-enable after 300 ns off, 0.1 mA | at most 1000 ns | 483 ns | 681 ns | 177 ns | 719 ns | 177 ns | `wake` |
| Highest output in a wake or re-enable | at most 1.908 V | 1.826 V | 1.815 V | 1.859 V | 1.802 V | 1.874 V | `wake` |
| Highest `vset` current in a wake | at most 60 uA | 25.1 uA | 19.1 uA | 27.3 uA | 20.9 uA | 24.2 uA | `wake` |
| Power-up, last of `vin`, `vccd` and `en` to within 2%, any order | at most 1000 ns | 509 ns | 594 ns | 321 ns | 767 ns | 211 ns | `power_up` |
| `vin` current, `vccd` absent | at most 1000 nA | 7.8 nA | 6.3 nA | 18.0 nA | 6.5 nA | 12.9 nA | `power_up` |
| `vin` current after `vccd` is removed | at most 1000 nA | 11.6 nA | 23.8 nA | 15.0 nA | 13.2 nA | 11.3 nA | `power_up` |
| Bias start-up to within 5% | at most 400 ns | 202 ns | 146 ns | 222 ns | 204 ns | 183 ns | `bias_startup` (schematic) |
| Quiescent current, all supply pins | at most 200 uA | 176.6 uA (181.5 uA worst of 20 samples) | | | | | `quiescent` |
| Release shunt idle, 15 samples a corner | at most 10 uA | | | 0.79 uA (worst of 75) | | | `quiescent` |
| Disabled current at 100 C, `vin` and `vset` | at most 1000 nA | 209 nA | 127 nA | 307 nA | 173 nA | 152 nA | `shutdown` |
| Disabled current at 100 C, all supply pins | at most 1000 nA | 210 nA | 127 nA | 308 nA | 174 nA | 152 nA | `shutdown` |
| Output after a 10 ns low pulse on `en` | at least 1.746 V | 1.800 V | 1.801 V | 1.797 V | 1.787 V | 1.808 V | `en_glitch` |
| Test bit, working regulator | 1 | 1 | 1 | 1 | 1 | 1 | `test_mode` |
| Test bit, output held at 1.62 V | 0 | 0 | 0 | 0 | 0 | 0 | `test_mode` |
| Test-load current | 3.0 to 4.9 mA | 3.99 mA | 3.55 mA | 4.43 mA | 3.56 mA | 4.29 mA | `test_mode` |
| Tile current beside the test load | at least 1 mA | 9.14 mA | 5.35 mA | 16.0 mA | 4.20 mA | 16.8 mA | `test_headroom` |
| Whole circuit, worst output error | at most 3% | 1.12% | 1.02% | 0.62% | 1.59% | 1.35% | `system` |
| Model against transistors, undershoot error | at most 20% | 2.5% | 4.9% | 6.9% | 6.8% | 6.3% | `model_match` (commit fce5aa5) |
| Supply rejection at 100 kHz, 5 mA (stretch) | at least 30 dB | 36.6 dB | | | | | `supply_rejection` |

The sequencer's self-checking bench around the model (`sequencer`, 0 failures, 0 unknown outputs after reset) and the routed sequencer (`sequencer_flow`, 20 ns with a 5% derate, 13.9 ns setup and 0.16 ns hold slack, no violation) meet their rows. That run took 37 minutes and 251 CPU-minutes and ended SIGNOFF FAIL for `ldo` on one row that `signoff/pending` did not list, and on the two planted faults that are judged by that row: the model's cold wake at fast_hot read 1062 ns (`model_wake`), which the fit change of commit fce5aa5 mends (824 ns worst at the five corners in `signoff sim`). Every other failing row is on `signoff/pending`: the release peak, its mismatch row and the 0.1 mA release peak (open), the release overshoot and the 0.1 mA settling (out of reach), and `model_clock_high`. A whole `.ci/run` of commit fce5aa5 was not made.

The drawn core's own configuration, `signoff/fvf_core.toml`, passes DRC with the kit's KLayout deck and Magic's rules, LVS, its planted layout fault and its 5 mA margin on the extracted core. The mismatch rows of the corner crossings document and the crossing rows with their own supply or temperature are judged in the same run, and the rows that are not met stand in `signoff/pending` with their figures.

The plots below come from the sign-off run of commit 6498ead, drawn by `python3 measure/plots.py build/signoff/ldo/spec` from the tables that the benches leave in their run folders. The datasheet has the rest.

![Wake from enable at tt](doc/wake_tt.png)

![Load step at tt](doc/load_step_tt.png)

![Return ratio at tt](doc/loop_gain_tt.png)

The rows that are simulated and not met stand in `signoff/pending` with their figures, together with the crossing and review cases that are not mended yet. Every part of the specification is built. The datasheet (`doc/datasheet.md`) gives the macro's characteristics for a user of the IP.

## Ports

| Port | Level | Function |
|---|---|---|
| `vin` | 3.0 to 3.6 V | Analog supply |
| `vccd` | 1.60 to 1.95 V | Always-on logic supply for `en`, `tload`, `uv` and `ov` |
| `vss` | 0 V | Ground |
| `vset` | 1.8 V | Set voltage from the chip's reference, at most 5 uA enabled and 10 nA disabled, and up to 60 uA for the first tens of nanoseconds after the bias comes up in each wake |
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

Other targets:

| Command | What it does |
|---|---|
| `make model` | Compiles the Verilog-A model `model/wake_ldo.va` with OpenVAF into `build/model/` |
| `make flow` | Takes the sequencer through the OpenROAD flow at 20 ns, slow and fast corners, into `build/flow/` |
| `make reset-test` | Runs the Icarus reset test of the sequencer |
| `make crossings` | Runs each block's shortest bench at the 244 corner crossings outside CI (about 25 minutes on six cores) and rewrites the results in `doc/crossings.md` |
| `python3 measure/plots.py build/signoff/ldo/spec` | Redraws the datasheet curves in `doc/` from a sign-off run |

`.ci/run` installs the system packages that are missing and then runs `make typical` and `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit for each block, and the top level `wake_ldo` |
| `rtl/` | The production-test sequencer in SystemVerilog |
| `layout/` | The Magic script that draws the loop core, its make rules and the plot script |
| `benches/` | ngspice testbenches, one for each figure group, and shared subcircuits in `benches/include/` |
| `measure/` | Python measurements that turn bench output into figures (phase margin, settling, worst case, the model's fit and records, the sequencer's checks) |
| `model/` | The Verilog-A model of the regulator and the decks that fit and exercise it |
| `flow/` | The sequencer's OpenROAD flow script and its constraints |
| `tests/` | Tests of the measurements |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Block descriptions, the design review and the design notes |
