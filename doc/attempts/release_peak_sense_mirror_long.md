# Release peak: sense mirror at 2/1 and 8/1 um

The shunt's sense mirror `XMp4`, `XMp5` was drawn at 2/1 and 8/1 um instead of 1/0.5 and 4/0.5 um, to bring its ratio's spread down so that no mismatch sample holds the shunt on, while the threshold stayed at its first setting.

The run was `signoff sim signoff/ldo.toml load_step --corner slow_cold` on the extracted core of the first drawing (design notes, Follower loop core and level shifter).

| Figure | Before | After |
|---|---|---|
| `release_peak` at slow_cold | 1.907 V | 1.918 V |

The larger mirror adds capacitance on `m2` and delays the shunt, so the sample held on was cured and the peak went over the row. The mirror went back to 1/0.5 and 4/0.5 um, until the idle margin was set at five standard deviations and the peak rose to about 1.95 V.
