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

Every figure below comes from one run of `signoff run signoff/ldo.toml` (the `make test` command) on the schematic netlists of every block, with the kit's transistor models and the sequencer's RTL in Icarus. That run simulated the schematic of the loop core, so none of them comes from an extracted layout. `signoff/ldo.toml` now names the drawn core (`layout/`), so its load-step and stability rows are judged on the extracted core, and the loop description (Layout) gives those figures at each corner. The drawn core also has its own configuration, `signoff/fvf_core.toml`, whose DRC, LVS and phase margin at 5 mA on the extracted core pass (54.7 deg at slow_cold is its worst). The output rows take the worst of 20 mismatch samples at each corner. The corners are tt (3.3 V, 27 C, `vccd` 1.8 V), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high, `vccd` 1.6 V) and fast_hot (ff, 3.6 V, 100 C, low, `vccd` 1.95 V).

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Lowest output, 0.1 to 5 mA, 3.0 to 3.6 V, mismatch | at least 1.746 V | 1.768 V | 1.771 V | 1.756 V | `regulation` |
| Highest output, same sweep | at most 1.854 V | 1.813 V | 1.817 V | 1.807 V | `regulation` |
| Set-voltage input current | at most 5 uA | 2.92 uA | 2.48 uA | 3.79 uA | `regulation` |
| Undershoot, 0.5 to 5 mA in 10 ns | at most 300 mV | 141 mV | 169 mV | 156 mV | `load_step` |
| Settling to 1%, worse edge | at most 200 ns | 119 ns | 164 ns | 110 ns | `load_step` |
| Release peak, 5 to 0.5 mA | at most 1.908 V | 1.869 V | 1.886 V | 1.867 V | `load_step` |
| Release overshoot above the settled output | at most 54 mV | 78 mV | 92 mV | 80 mV | `load_step` (not met) |
| Phase margin at 0.1 mA | at least 45 deg | 68.1 deg | 75.5 deg | 71.2 deg | `stability` |
| Phase margin at 5 mA | at least 45 deg | 50.1 deg | 58.7 deg | 59.0 deg | `stability` |
| Wake to within 2%, 0.1 mA | at most 1000 ns | 467 ns | 515 ns | 345 ns | `wake` |
| Wake to within 2%, 5 mA | at most 1000 ns | 469 ns | 662 ns | 330 ns | `wake` |
| Highest output in a wake or re-enable | at most 1.908 V | 1.797 V | 1.797 V | 1.805 V | `wake` |
| Bias start-up to within 5% | at most 400 ns | 48 ns | 41 ns | 48 ns | `bias_startup` |
| Quiescent current, worse of 0.1 and 5 mA | at most 200 uA | 166 uA | | | `quiescent` |
| Disabled current at 100 C | at most 1000 nA | 137 nA | 136 nA | 134 nA | `shutdown` |
| Test bit, working regulator | 1 | 1 | 1 | 1 | `test_mode` |
| Test bit, output held at 1.62 V | 0 | 0 | 0 | 0 | `test_mode` |
| Test-load current | 3.0 to 4.9 mA | 3.96 mA | 3.52 mA | 4.40 mA | `test_mode` |
| Whole circuit, worst output error | at most 3% | 0.55% | 0.52% | 0.97% | `system` |
| Supply rejection at 100 kHz, 5 mA (stretch) | at least 30 dB | 38.5 dB | | | `supply_rejection` |

The plots below come from the tt runs of the same sign-off run, drawn by `python3 measure/plots.py build/signoff/ldo/spec` from the tables that the benches leave in their run folders.

![Wake from enable at tt](doc/wake_tt.png)

![Load step at tt](doc/load_step_tt.png)

![Return ratio at tt](doc/loop_gain_tt.png)

The release overshoot is the one figure that is simulated and not met, and `signoff/pending` lists it with every part that is not built yet: the Verilog-A model, the sequencer's own bench and its OpenROAD flow, the runs at the corner crossings and the planted faults.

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
