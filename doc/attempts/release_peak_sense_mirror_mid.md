# Release peak: sense mirror at 1.5/0.75 and 6/0.75 um

The shunt's sense mirror was drawn halfway, at 1.5/0.75 and 6/0.75 um, for a smaller delay than the 2/1 and 8/1 um mirror.

The run was `signoff sim signoff/ldo.toml load_step --corner slow_cold` on the extracted core of the first drawing (design notes, Follower loop core and level shifter).

| Figure | Before | After |
|---|---|---|
| `release_peak` at slow_cold | 1.907 V | 1.9105 V |

Even this mirror, whose spread still left less than the five standard deviations that the shunt's idle margin now has, put the peak over 1.908 V. The present sense chain (1/2 and 4/2 um mirror, sink at 1.56 times the mirrored current) gives about 1.95 V.
