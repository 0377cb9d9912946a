# Release peak: more sense current

The sense mirror's output `XMp5` was run at 12 uA instead of 4 uA, so that the shunt gate charges three times as fast once the threshold is crossed.

The run was a development simulation of `benches/load_step.sp` at tt on the schematic of the first circuit (design notes, Follower loop core and level shifter).

| Figure | Before | After |
|---|---|---|
| Release overshoot at tt | 90 mV | 115 mV |

The wider devices and the larger threshold current that the idle margin then needs delay the shunt more than the faster charging gains. The release overshoot analysis in the core's description gives the bound: holding the peak at 1.908 V from a settled output near 1.81 V needs an overshoot under about 100 mV, which the present loop reaches only with a shunt whose idle margin is about two standard deviations.
