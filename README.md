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

Every figure below comes from a clean-clone run of `.ci/run` (`make typical`, then `make test`) at commit 29166b5 on 8 cores, which took 24 minutes (166 CPU-minutes), and a second at commit ba07d6f, which changed only the pending list and the documents, gave the same figures in 22 minutes and ended SIGNOFF OPEN. Every bench that holds the loop core simulates its extracted layout (`layout/fvf_core.tcl`) with the other blocks from their schematic netlists, and `bias_startup`, which holds only the enable translator and the bias reference, simulates schematics alone. All use the kit's transistor models, and the sequencer's RTL runs in Icarus. The output rows take the worst of 20 mismatch samples at each corner. The corners are tt (3.3 V, 27 C, `vccd` 1.8 V), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high, `vccd` 1.6 V), fast_hot (ff, 3.6 V, 100 C, low, `vccd` 1.95 V), and two crossings that the project added, sf_cold (sf, 3.0 V, 0 C, high, `vccd` 1.6 V) and fs_hot (fs, 3.6 V, 100 C, low, `vccd` 1.6 V). The datasheet (`doc/datasheet.md`) gives the same run's spread over mismatch.

| Figure | Limit | tt | slow_cold | fast_hot | sf_cold | fs_hot | Bench |
|---|---|---|---|---|---|---|---|
| Lowest output, 0.1 to 5 mA, 3.0 to 3.6 V, mismatch | at least 1.746 V | 1.788 V | 1.792 V | 1.783 V | 1.766 V (0 and 100 C) | | `regulation` |
| Highest output, same sweep | at most 1.854 V | 1.826 V | 1.829 V | 1.821 V | 1.818 V (0 and 100 C) | | `regulation` |
| Set-voltage input current | at most 5 uA | 3.05 uA | 2.48 uA | 4.26 uA | 2.52 uA | 4.28 uA | `regulation` |
| Undershoot, 0.5 to 5 mA in 10 ns | at most 300 mV | 186.1 mV | 194.9 mV | 217.2 mV | 199.5 mV | 225.2 mV | `load_step` |
| Settling to 1%, worse edge | at most 200 ns | 125 ns | 166 ns | 175 ns | 176 ns | 182 ns | `load_step` |
| Release peak, 5 to 0.5 mA | at most 1.908 V | 1.952 V | 1.962 V | 1.964 V | 1.946 V | 1.987 V | `load_step` (out of reach) |
| Release overshoot above the settled output | at most 54 mV | 150 mV | 158 mV | 164 mV | 154 mV | 176 mV | `load_step` (out of reach) |
| Lowest output, 0.1 to 5 mA in 10 ns | at least 1.5 V | 1.563 V | 1.559 V | 1.519 V | 1.543 V | 1.518 V | `light_step` |
| Settling to 1%, 0.1 and 5 mA, worse edge | at most 200 ns | 330 ns | 341 ns | 418 ns | 338 ns | 447 ns | `light_step` (out of reach) |
| Phase margin at 0.1 mA | at least 45 deg | 60.5 deg | 70.5 deg | 48.3 deg | 71.6 deg | 41.3 deg | `stability` (open at fs_hot) |
| Phase margin at 5 mA | at least 45 deg | 58.2 deg | 51.9 deg | 67.8 deg | 48.4 deg | 69.8 deg | `stability` |
| Driver loop margin at 0.1 mA | at least 45 deg | 134.1 deg | 109.4 deg | 115.2 deg | 100.7 deg | 112.6 deg | `stability` |
| Driver loop margin at 5 mA | at least 45 deg | 52.2 deg | 50.4 deg | 68.6 deg | 49.4 deg | 72.4 deg | `stability` |
| Driver sink drain at 0.1 mA | at least 0.3 V | 1.35 V | 1.14 V | 1.17 V | 1.12 V | 1.06 V (0.54 V at 3.0 V) | `stability` |
| Wake to within 2%, 0.1 mA | at most 1000 ns | 519 ns | 739 ns | 391 ns | 779 ns | 391 ns | `wake` |
| Wake to within 2%, 5 mA | at most 1000 ns | 515 ns | 784 ns | 319 ns | 844 ns | 308 ns | `wake` |
| Re-enable after 40 ns off, 0.1 mA | at most 1000 ns | 359 ns | 576 ns | 363 ns | 590 ns | 361 ns | `wake` |
| Re-enable after 300 ns off, 0.1 mA | at most 1000 ns | 494 ns | 701 ns | 186 ns | 739 ns | 194 ns | `wake` |
| Highest output in a wake or re-enable | at most 1.908 V | 1.825 V | 1.813 V | 1.876 V | 1.801 V | 1.902 V | `wake` |
| Highest `vset` current in a wake | at most 60 uA | 22.5 uA | 19.6 uA | 27.9 uA | 22.8 uA | 24.5 uA | `wake` |
| Bias start-up to within 5% | at most 400 ns | 204 ns | 148 ns | 231 ns | 211 ns | 170 ns | `bias_startup` (schematic) |
| Quiescent current, all supply pins | at most 200 uA | 183.3 uA (198.4 uA worst of 20 samples) | | | | | `quiescent` |
| Disabled current at 100 C, `vin` and `vset` | at most 1000 nA | 3.4 nA | 1.8 nA | 7.7 nA | 12.8 nA | 2.6 nA | `shutdown` |
| Disabled current at 100 C, all supply pins | at most 1000 nA | 3.7 nA | 1.9 nA | 9.1 nA | 14.2 nA | 2.9 nA | `shutdown` |
| Output after a 10 ns low pulse on `en` | at least 1.746 V | 1.800 V | 1.801 V | 1.797 V | 1.787 V | 1.808 V | `en_glitch` |
| Test bit, working regulator | 1 | 1 | 1 | 1 | 1 | 1 | `test_mode` |
| Test bit, output held at 1.62 V | 0 | 0 | 0 | 0 | 0 | 0 | `test_mode` |
| Test-load current | 3.0 to 4.9 mA | 3.99 mA | 3.55 mA | 4.43 mA | 3.56 mA | 4.29 mA | `test_mode` |
| Tile current beside the test load | at least 1 mA | 9.13 mA | 5.34 mA | 16.0 mA | 4.19 mA | 16.9 mA | `test_headroom` |
| Whole circuit, worst output error | at most 3% | 0.57% | 0.81% | 0.46% | 0.98% | 1.53% | `system` |
| Model against transistors, undershoot error | at most 20% | 1.7% | 4.3% | 3.8% | 6.0% | 5.6% | `model_match` |
| Supply rejection at 100 kHz, 5 mA (stretch) | at least 30 dB | 36.6 dB | | | | | `supply_rejection` |

The sequencer's self-checking bench around the model (`sequencer`, 0 failures, 0 unknown outputs after reset) and the routed sequencer (`sequencer_flow`, 20 ns with a 5% derate, 13.9 ns setup and 0.16 ns hold slack, no violation) meet their rows. The light-load margin at fs_hot, a locked row, stands open at 41.3 deg with its analysis in the core's description (Light-load margin and settling). In the first of those runs `pm_heavy_mismatch` was met in every sample while `signoff/pending` still listed it, so it ended SIGNOFF FAIL on that stale row alone, which was then removed.

The drawn core's own configuration, `signoff/fvf_core.toml`, passes DRC with the kit's KLayout deck and Magic's rules, LVS, its planted layout fault and its 5 mA margin on the extracted core. The mismatch rows of the corner crossings document and the crossing rows with their own supply or temperature are judged in the same run, and the rows that are not met stand in `signoff/pending` with their figures.

The plots below come from the same sign-off run, drawn by `python3 measure/plots.py build/signoff/ldo/spec` from the tables that the benches leave in their run folders. The datasheet has the rest.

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
