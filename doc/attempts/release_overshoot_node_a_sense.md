# Release overshoot: shunt driven from node a

The shunt gate was driven from node `a`, the control device's drain, which rises with the pass gate after a release and so gives an early, large signal.

The run was a development simulation of `benches/load_step.sp` at tt on the schematic of the first circuit. The shunt turned on at the release, but it stayed on for about 400 ns, because node `a` keeps climbing against the output while the Miller capacitor recharges. The output was pulled down well below its settled value for that time, so the settling after the release was lost. The sense was moved back to the output.
