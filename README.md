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

RESULTS_PLACEHOLDER

## Ports

| Port | Level | Function |
|---|---|---|
| `vin` | 3.0 to 3.6 V | Analog supply |
| `vccd` | 1.60 to 1.95 V | Always-on logic supply for `en`, `tload`, `uv` and `ov` |
| `vss` | 0 V | Ground |
| `vset` | 1.8 V | Set voltage from the chip's reference, at most 5 uA enabled and 10 nA disabled |
| `vout` | 1.8 V | Regulated output to the tile |
| `en` | vccd | Enable, active high |
| `tload` | vccd | Switches the 4 mA test load on, active high |
| `uv` | vccd | High while the output is below 0.94 times `vset`, and while disabled |
| `ov` | vccd | High while the output is above 1.06 times `vset` |

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with XSPICE `d_cosim` and its Icarus bridge, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command (`signoff help`). `signoff` runs every bench at every corner and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up. The first runs the whole circuit (wake, load steps and a production test through the sequencer) at the typical corner and prints its figures:

```
make typical
```

The second is the test command that continuous integration runs. It builds the sequencer, runs the measurement tests and runs `signoff run signoff/ldo.toml` over every corner:

```
make test
```

`.ci/run` installs the packages it needs and then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit for each block, and the top level `wake_ldo` |
| `rtl/` | The production-test sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one for each figure group, and shared subcircuits in `benches/include/` |
| `measure/` | Python measurements that turn bench output into figures (phase margin, settling, worst case) |
| `tests/` | Tests of the measurements |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Block descriptions, the design review and the design notes |
