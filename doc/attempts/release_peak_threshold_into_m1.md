# Release peak: shunt threshold driving the gain mirror

An NMOS `XMnf` on `m1`, with its gate on the shunt gate `s`, copied the current that crosses the shunt's threshold into the gain mirror, so that the pass device would stop once the shunt fires. At rest `s` is parked under the threshold, so the path adds no small-signal gain to the loop. It was run with the shunt in place (`XMnf` 0.42/1 um) and with the shunt removed to lighten `s` (`XMnf` 0.42/2 um).

The runs were `signoff sim signoff/ldo.toml load_step --corner tt --schematic --samples 0` on scratch copies of commit b7294ab with that change.

| Figure at tt, schematic | Without the path | Path, shunt kept | Path, shunt removed |
|---|---|---|---|
| Release peak | 1.9354 V | 1.9338 V | 1.9335 V |
| Release overshoot | 133.8 mV | 132.3 mV | 132.0 mV |
| `s` above 0.7 V | 8.8 ns after the edge | 8.8 ns | 7.8 ns |

The release lasts about 12 ns, the output peaks as the 10 ns load ramp ends, and `s` rises past its park only 3 ns after the edge and passes 0.7 V 8 to 9 ns after it. The threshold of 1.56 times the mirrored idle current, and the sense mirror's own pole, hold the chain back. With the shunt kept, the late push on `m1` then rang the output down to 1.839 V 20 ns after the edge. The path was not kept.
