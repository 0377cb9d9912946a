# Release peak: charge amplifier ahead of a replica PMOS

A PMOS charge amplifier was meant to give the high-passed output a gain of four before an exponential device, so that a small idle current (and small-signal gain) could still give microamperes on a release. `XCq` (8 x 8 um MIM) fed the output into the gate `q` of `XMqa` (PMOS 4/2 um, 2 uA from a bank sink `XMqs` into its drain `h`), with `XCf` (4 x 4 um MIM) and an 80 um res_high_po from `h` to `q`. At DC `XMqa` is a diode, so `XMo` (PMOS 0.42/4 um, gate on `h`, about 0.1 uA) copies its source-gate voltage and injects into `e`. `XMos` opened `XMo` while `wd` was high, and `XMoffh` parked `h` at `vin` until `ready`.

The run was `signoff sim signoff/ldo.toml load_step --corner tt --schematic --samples 0` on a scratch copy of commit b7294ab with those devices added.

| Figure at tt, schematic | Without the path | With the path |
|---|---|---|
| Release peak | 1.9354 V | 1.9356 V |
| `q` 10 ns after the edge | | 76 mV up, for 118 mV of output |
| `h` 10 ns after the edge | | 20 mV up |

At 2 uA `XMqa` sits at about 1.2 V of source-gate voltage with a transconductance near 20 uS, and the amplifier's loop closes near 10 MHz, so `q` follows the output instead of holding still, and `h` even rises with it through `XCf`. A feedback factor near 0.2 and the 40 to 50 fF on `h` need about ten times that transconductance, 20 uA or more, for the few nanoseconds of the release. The path was not kept.
