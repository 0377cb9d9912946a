# Release peak: matched threshold and a shorter high-pass

The shunt sink `XMso` took its gate from `dbf`, a low-pass copy of the sense diode `db` (`XRlp`, 60 kohm, and `XClp`, 0.5 pF), instead of from `ib_core`, so that it and the sense device `XMsg` were copies of one diode and the ratio between them could fall from 1.56 to about 1.3. The sense mirror was redrawn as `XMp4` 2/2 um and `XMp5` 6/2 um in three fingers, a ratio of three by geometry. The high-pass was shortened to about 5 ns (`XCc` 0.2 pF, `XRhp` 10 kohm), so that the recovery from the 0.5 to 5 mA step would lift `sg` less. `XMkc` was widened to 6/1 um to hold the park. The design review has its reading (Reading of the matched threshold).

The runs were `signoff sim signoff/ldo.toml quiescent` and `load_step` with `--corner tt,slow_cold,fast_hot,sf_cold,fs_hot --schematic --samples 0` on a scratch copy of commit 9bb256b with those changes, and `XMso` at 32/2 and 40/2 um.

| Figure, schematic | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Release peak, present core (commit 7b0332a) | 1.9365 V | 1.9419 V | 1.9532 V | 1.9285 V | 1.9716 V |
| Release peak, `XMso` 40/2 um | 1.9667 V | 1.9717 V | 1.9892 V | 1.9536 V | 2.0123 V |
| Shunt charge in the step recovery | 0.013 pC | 0.011 pC | 0.078 pC | 0.021 pC | 0.011 pC |
| Clamp current at rest (the sink's excess) | 4.9 uA | 4.8 uA | 2.9 uA | 3.9 uA | 6.9 uA |
| Clamp current at rest, `XMso` 32/2 um | 1.6 uA | | 0.07 uA | | |

The sink and the sense device share their gate, but not their drain voltages or the sense mirror's, so the ratio still moved with process and temperature: with `XMso` at 32/2 um the clamp carried 1.6 uA at tt and almost nothing at fast_hot, and the shunt idled at 15.6 uA there. The shorter high-pass cut the recovery's charge to a few hundredths of a picocoulomb, but it cut the release's sense with it. At 10 kohm the capacitor's current flows on into the diode and lifts `db` with `sg` (46 mV against 66 mV at 12 ns at tt), and `XMsg` gained 3.9 uA by 12 ns where it had gained 7.1 uA. The peak rose by 30 to 41 mV. The change was not kept.
