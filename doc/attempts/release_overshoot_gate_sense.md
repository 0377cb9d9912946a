# Release overshoot: shunt driven from the pass gate

The shunt sense was taken from the pass gate `gp`, which moves about four times as far as the output on a release.

The run was a development simulation of `benches/load_step.sp` at tt on the schematic of the first circuit. The larger signal closed a loop from the shunt through the output, node `a`, the gain stage and the driver back to `gp`, and the output went into a relaxation oscillation with shunt current peaks near 10 mA. The sense was moved back to the output.

Beyond these circuits, the analysis in the core's description (Follower loop core and level shifter, Release overshoot) asks for a loop that crosses near 130 MHz at the release, or a shunt that takes the whole 4.5 mA within about 1 ns, and either needs more current than the 200 uA quiescent limit leaves.
