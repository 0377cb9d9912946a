Design review
=============

The plan was reviewed before any design work by reading and hand calculation from the kit's model cards. Each finding below was fixed in the plan, and no limit was eased. The last column names the bench and row of this project that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the loop broken at ``vsense``, node ``a`` follows the output through Cm, so the loop crosses unity near wo = A gm_pass/CL and not near gm_ctl/Cm. With the output pole at twice and the gate pole at three times gm_ctl/Cm, the margin is about 30 deg at 0.1 mA and 17 deg at 5 mA at tt, because gm_pass rises about six times.
     - high
     - Three loop rules at every corner: wo(0.1 mA) at least 3 wz, gate pole at least 2 wo(5 mA), wo(0.5 mA) at least 2 pi 25 MHz. The 5 mA load is the hard case for the gate pole.
     - ``stability`` rows ``pm_light`` and ``pm_heavy``; ``load_step`` row ``step_settle``
   * - 2
     - Under the corrected rule, the stage that drives ``gp`` needs about 6 mS at 17 MHz (about 185 uA), so the 50 uA share and the 200 uA quiescent limit both fail.
     - high
     - wz lowered to about 2 pi 3 MHz (control transistor near weak inversion at 12 uA, Cm about 5 pF), gain about 4.5, and a class-AB follower at ``gp`` under 4 kohm. Stage and driver get 100 uA.
     - ``quiescent`` row ``quiescent``; ``stability`` rows
   * - 3
     - A test load mirrored from the beta multiplier spreads 0.72 to 1.63 times over corners, so 4 mA spans 2.9 to 6.5 mA and overloads the regulator at fast_hot.
     - medium
     - The test load is an NMOS switch in series with a res_high_po resistor, so only the resistor sets it.
     - ``test_mode`` row ``test_load_current`` (3.0 to 4.9 mA)
   * - 4
     - A 2 uA replica and a 3.5 uA ladder on ``vset`` draw 5.5 uA at tt and 7.2 uA at fast_hot, over the 5 uA input limit, and drop up to 7 mV in the 1 kohm source.
     - medium
     - Smaller replica current and a ``vset`` ladder of at least 1.3 Mohm.
     - ``regulation`` row ``vset_current`` (5 uA)
   * - 5
     - The output rises at the node-``a`` sink current over Cm, so a wake takes several hundred nanoseconds at slow_cold with the larger Cm of finding 2.
     - medium
     - The ramp is budgeted as Cm times 1.76 V over the sink current, and a wake boost adds sink current at node ``a`` until the output enters the window.
     - ``wake`` rows ``wake_light`` and ``wake_heavy``
   * - 6
     - A 5 to 0.5 mA release with a 4 ns lag leaves 18 pC in the 100 pF, so the output peaks near 1.98 V, and no row limited the peak although the tile has 1.8 V devices.
     - high
     - A project row holds the release peak at 1.908 V. The gate driver pulls ``gp`` up as fast as down, or a shunt from ``vout`` takes the excess.
     - ``load_step`` rows ``release_peak`` and ``release_overshoot``
   * - 7
     - At fast_hot, ``en`` low for 20 ns with the output charged: the replica lifts ``vctrl`` before the bias returns, so the loop aims at 2.1 V and the output peaks at 1.89 to 1.94 V.
     - medium
     - ``bias_reference`` raises ``ready``, and the ``vctrl`` clamp and the replica's diode are released only then.
     - ``wake`` row ``wake_peak`` (re-enable after 20 ns off)
   * - 8
     - ``vccd`` at 1.6 V with ``vin`` at 3.6 V lies inside the ranges but in no corner. There the translator's pull-downs must beat cross-coupled PMOS with 2.5 V of overdrive, so a marginal translator never flips.
     - medium
     - The translator is sized for twice the pull-down it needs there, and the crossings run outside CI include ss and sf with ``vccd`` at 1.6 V and ``vin`` at 3.6 V.
     - Crossing runs of the ``wake`` and ``test_mode`` benches, met at every crossing (Corner crossings and mismatch)
   * - 9
     - With a 1.2 V set voltage at slow_cold the replica needs about 1.3 V of source-gate voltage, so ``vctrl`` would sit below ground.
     - medium
     - No fix, because the 1.2 V range is later work. It gets its own review before it is planned.
     - None until that range is planned

Second review
-------------

A second reading of the plan found three more cases. Each was simulated at tt on the schematic with every block at transistor level, and each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - On a 5 to 0.5 mA release, node ``a`` must rise with ``gp``, and most of that rise comes from the output through Cm, so the output overshoots however fast the gate driver is. Simulated without a shunt, the output peaked 120 mV above its settled value. A part that settles at the highest permitted 1.854 V would then peak well above 1.908 V.
     - high
     - A shunt NMOS from ``vout``, fired through a 15 ns high-pass on the output and off in steady state, takes part of the excess and pushes node ``a`` up while it conducts. The overshoot is 78 mV at tt, so the peak limit holds for the simulated outputs but not yet for a part at 1.854 V. The row stays open.
     - ``load_step`` rows ``release_peak`` and ``release_overshoot`` (at most 54 mV above the settled output, open)
   * - 11
     - The replica at one twentieth of the control current leaves ``vctrl`` too weak to hold against the control gate. A wake ramp lifted ``vctrl`` by 0.3 V and the output peaked at 2.0 V.
     - medium
     - The replica is one eighth of the control device at 1.5 uA, and a 3 uA sink pulls ``vctrl`` down while waking, so it still approaches from below. The wake peak is 1.797 V.
     - ``wake`` row ``wake_peak``; ``regulation`` row ``vset_current``
   * - 12
     - With node ``a`` grounded while disabled, Cm keeps the output voltage, so a re-enable with a charged output turns the pass device fully on. Simulated after 20 ns off, the output peaked at 1.98 V.
     - medium
     - Node ``a`` is shorted to ``vsense`` while ``ready`` is low, and that switch opens before ``gp`` is released. The peak is 1.797 V after 20 ns and after 300 ns off.
     - ``wake`` row ``wake_peak`` (re-enables after 20 ns and 300 ns off)

Review of the first circuit
---------------------------

The landed circuit was read as netlists, benches and waveforms, and run at corner crossings that the specification's ranges allow. Each case was simulated on the schematic. The fixes and figures below are from the schematic as it stands now, through ``signoff sim`` and ``signoff run`` at the named corner, and the crossing table in the corner crossings document gives the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - sf, ``vin`` 3.0 V, 100 C, 5 mA: the output sat at 1.670 V and ``vset`` drew 6.5 uA. The pass gate was at the driver's floor, so the output dropped out, and the undervoltage raised ``wake`` again, whose sink on ``vctrl`` held the output lower until ``vin`` rose.
     - high
     - The follower ``XMf1`` was widened to 42 um and the pull-up ``XMf2`` lengthened to 1 um, which lowers the floor of ``gp``. The first entry into the window is latched until the next disable, so the wake boost acts once for each enable. The output there is 1.778 V, and the lowest of 20 mismatch samples at sf, 3.0 V, 0 C is 1.760 V.
     - Project corner ``sf_cold`` and rows ``vout_low_sf`` and ``vout_high_sf`` (0 and 100 C, 20 samples)
   * - 14
     - The pass-gate driver (``XMf1``, ``x``, ``XMf2``, ``gp``) is a local loop inside the regulation loop. It fell through unity with 29 deg at tt and 5 mA, and ``gp`` rang at about 117 MHz after a load step. No bench measured it.
     - high
     - A 12 kohm resistor and a 1.5 pF capacitor in series from ``x`` to ``vin`` damp the loop, and the ``stability`` bench measures it at a break in the core with the output loop opened and closed. The driver loop's margin at tt is 120 deg at 0.1 mA and 68 deg at 5 mA.
     - Locked rows ``inner_pm_light`` and ``inner_pm_heavy`` at every corner
   * - 15
     - ss, ``vin`` 3.6 V, 0 C, ``vccd`` 1.6 V: the regulation loop's margin at 5 mA was 40.9 deg.
     - medium
     - The driver mend of case 14. The margin there is 53.4 deg.
     - Row ``pm_heavy_ss_high_vin`` (slow_cold at 3.6 V)
   * - 16
     - The load step settled in 214 ns at ss, 3.0 V, 100 C and in 237 ns at sf, 3.0 V, 0 C, over the 200 ns limit.
     - medium
     - The undershoot no longer raises the wake boost (case 13). After the dip, node ``a`` had sat where the 12 uA control sink, partly in triode, balanced the Miller current, so the control current was raised to 16 uA (with the replica at 2 uA to keep the density). The step settles in 160 ns at ss, 3.0 V, 100 C and 165 ns at sf, 3.0 V, 0 C.
     - Row ``step_settle_ss_hot`` (slow_cold at 100 C) and the locked ``step_settle`` row at the ``sf_cold`` corner
   * - 17
     - The shutdown figure was a tail, not the leakage. ``ib_core`` and ``ib_shift`` floated while disabled, so the core mirrors kept conducting for microseconds, and the bench read 137 nA 5 us after the disable against about 3 nA settled.
     - medium
     - ``XN15`` and ``XN16`` park both lines, and the comparator tails and loads are held at ``vin``. The bench runs to 30 us and reads twice, about 15 and 25 us after the disable. At 100 C it reads 3.24 nA at tt, 1.64 nA at slow_cold and 7.70 nA at fast_hot.
     - ``shutdown`` row, and project rows ``shutdown_settled`` (ratio of the two readings) and ``shutdown_all``
   * - 18
     - The quiescent figure omitted the ``vccd`` and ``vset`` currents, the shutdown figure omitted ``vccd``, and the disabled ``vset`` current had no row.
     - low
     - Every supply pin is metered in both benches. Quiescent is 195.7 uA at tt with all three pins.
     - ``quiescent`` row, project rows ``shutdown_vset`` (10 nA either way) and ``shutdown_all``
   * - 19
     - Junction areas of multi-finger devices used the single-finger formula, and several size comments disagreed with the kit's models.
     - low
     - Every multi-finger device uses the kit's multi-finger formulas, checked by a script over every cell. ``XR1`` (75.9 kohm), ``XMso`` (1.02 kohm) and ``XMss`` (4.15 kohm) carry comments from an operating point at tt.
     - Rereading the netlists, done in full for the junction areas and for the three named comments

Review of the new driver
------------------------

The damped driver, the 16 uA control current and the 1 um pull-up were reviewed by reading the netlists and the kit's model cards, with small hand-written decks to check each suspicion. The driver had already been simulated in exploration before this review, so it was not a review before simulation. The figures are nominal schematic figures unless a sample is named, and the samples of the hand-written decks are not those of the sign-off, because the draws follow the order of the devices.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The first crossing run was simulated before the control current, the pull-up and the wake latch changed, so its table no longer described the netlists.
     - high
     - The crossings were run again on the netlists named in the corner crossings document.
     - ``make crossings``
   * - 21
     - The light-load margin falls below 45 deg at 100 C with low resistors and capacitors: 34.1 deg at fs, 3.6 V, 36.2 deg at fs, 3.0 V, and 38.7 to 40.6 deg at tt, ss and ff. The control current climbs to 21 to 28 uA there, so gm_ctl/Cm comes as fast as the output pole at 0.1 mA. At fast_hot, 7 of 10 mismatch samples gave 35.6 to 45.0 deg, because the margin follows the shunt's idle current. With ``XMsa`` at 12 and 8 uA the tt crossing gave 43.3 and 49.0 deg.
     - high
     - Not fixed. A control sink that does not climb with temperature and low resistors, or a fixed bleed at the output with the shunt's idle current cut, within the quiescent budget.
     - ``pm_light`` at the corner fs_hot (fs, 3.6 V, 100 C, low passives, open at about 41 deg), ``pm_light_mismatch`` (open)
   * - 22
     - At 0.1 mA, 100 C and low passives, ``x`` sits at 0.15 to 0.19 V, so ``XMsx`` is in triode and carries 38 to 84 uA over the crossings. The driver loop's ratio then stays below unity, and the bench stopped with an error at eight crossings.
     - high
     - The bench now reads a ratio that never reaches unity as 180 deg with a note, because it cannot encircle -1. The headroom of ``XMsx`` is not fixed, and no row checks it yet.
     - ``driver_sink_headroom`` at every corner and ``driver_sink_headroom_low_vin`` at fs_hot and 3.0 V, met once ``XMf2`` was widened to 3/1 um
   * - 23
     - At sf, 3.0 V, 100 C with low passives, one of 30 samples gave 1.7443 V at 5 mA and 5.54 uA from ``vset``. The replica and control sinks come from different bias units, one 1/2 um device for ``ib_shift`` against four for ``ib_core``.
     - high
     - Not fixed. Both sinks from one mirror with larger, common-centroid units.
     - The 30-sample rerun at the crossing on the extracted core, 1.757 V lowest (bias and enable description); ``vout_low_sf`` at sf_cold
   * - 24
     - At sf, 3.6 V, 0 C with high passives, the 5 mA margin is 47.4 deg nominal, and 3 of 10 samples fall below 45 deg (41.7 deg lowest). The gain-stage mirror ratio spreads from 4.07 to 5.68 because ``XMp1`` is 1 um2.
     - medium
     - A mirror of twice the area lost as much nominal margin to the pole at ``m1`` as it gained in spread (design notes). The 3/1 um pull-up raised the 5 mA margins instead, and the crossing is kept as a row.
     - ``pm_heavy_sf_high_vin`` (met), ``pm_heavy_mismatch`` (open)
   * - 25
     - Quiescent current with mismatch spreads from 163 to 221 uA at tt, tracking ``ib_core``, whose 1 um2 bias units spread it from 2.97 to 5.15 uA. One sample held the shunt on.
     - medium
     - Not mended. Three larger or weaker sense mirrors each removed the sample with the shunt held on and raised the release peak over its row (design notes). The bias units are not enlarged yet, because the first try broke the bias start-up.
     - ``quiescent_mismatch`` (open)
   * - 26
     - A step between 0.1 and 5 mA is never benched. At fs, 3.0 V, 100 C with low passives, the release to 0.1 mA peaks at 1.923 V and rings down to 1.690 V about 280 ns later.
     - medium
     - As for cases 21 and 22.
     - ``light_step`` rows at every corner; the release's peak and settling are open
   * - 27
     - At sf, 3.0 V, 0 C and 5 mA, the floor of ``gp`` is set by ``e`` reaching zero, with ``XMsa`` 63 to 83 mV from triode. The output gives way near 7 to 8 mA, so the 4.9 mA test load leaves little room for tile current during the production test.
     - low
     - Not fixed. The loop description now names both floors. The tile current that the production test allows beside the test load is not stated yet.
     - ``test_load_tile_ma`` (1 mA, stated in the datasheet)
   * - 28
     - The n-wells of ``XMf1`` (tied to ``gp``) and ``XMc`` (tied to ``vsense``) add junction capacitance and leakage that the schematic leaves out.
     - low
     - None needed. The extraction supplies them.
     - Rows judged on the extracted core

Review of the drawn core
------------------------

The drawn core was run from a clean clone and again at corner crossings on the extracted core. The fixes below were simulated with ``signoff sim`` on the extracted core unless a row says schematic, and the whole set is judged by the sign-off run. The loop currents were reworked without changing the architecture: the same reference, mirrors, shunt and driver, resized, with one sink moved and one load added.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The light-load margin falls under 45 deg at 100 C with low passives, 34.4 deg at fs, 3.6 V, ``vccd`` 1.6 V, because the control current climbs there while the light-load output pole falls.
     - high
     - A 14 uA minimum load ``XMbl`` from the core's mirror bank raises the light-load output pole. At fast_hot the margin is 47 deg. The worst crossing is the fifth corner fs_hot, where the locked ``pm_light`` row stands open at about 41 deg on the extracted core. The analysis and the attempts are in the core's description (Light-load margin and settling) and the design notes.
     - ``pm_light`` at the five corners with fs_hot (open there), ``pm_light_mismatch`` (open)
   * - 30
     - ``ib_core`` spread from 2.97 to 5.15 uA over mismatch at tt, half the samples exceeded 200 uA, and one held the release shunt on.
     - high
     - The reference's units are 2/6 um NMOS and 1/6 um PMOS with a ratio of 8, and ``ib_core`` spreads by 4.2% (one sigma over 100 instances), against 12.6%. Longer units reached 2.7% but delayed the wake beyond 1 us. The replica's sink ``XMrs`` now sits in the core's bank beside the control sink. The shunt's sense chain was lengthened and its sink sized for 5.2 standard deviations of the chain's computed mismatch (Follower loop core and level shifter, Release shunt).
     - ``quiescent_mismatch`` and ``shunt_idle`` (every corner, 15 samples), ``vset_current_mismatch``
   * - 31
     - The pass device took all of its current through one via3 cut, and the shunt's milliamperes ran through 0.8 um metal1 and single vias.
     - high
     - Via arrays and widths from the kit's technology LEF on every milliampere path, at most 0.46 of the 90 C rating, with a table in the core's description.
     - The current-path table, DRC and LVS of the drawn core
   * - 32
     - ``vset`` draws 33.8 uA at ``ready`` and up to 8 uA for 300 ns in every wake, against the port table's 5 uA.
     - medium
     - The peak is stated in the port table (60 uA at most, for the first tens of nanoseconds after ``ready``), and a row holds it. The crossings then found 62 to 67 uA at 3.6 V and 0 C with low passives, a spike of under 1 ns as ``ready`` closed the replica's diode while ``vctrl`` was still clamped. The diode switch now follows a gate that rises over about 20 ns, and the peak is 20 to 28 uA at the corners and at most 33.5 uA over the 40 wake crossings. The wake's sink on ``vctrl`` is still fed through the replica.
     - ``vset_wake_peak``
   * - 33
     - ``make typical`` stopped on a fresh clone because it did not build the layout.
     - medium
     - The target builds the sequencer, the layout and the model, and ``.ci/run`` runs ``make typical`` before ``make test``.
     - ``.ci/run``
   * - 34
     - Re-enables after 40 and 300 ns off had figures but no rows.
     - medium
     - Rows at every corner.
     - ``wake_reshort``, ``wake_relong``
   * - 35
     - The release peak exceeded 1.908 V at several crossings, and the overshoot row had no analysis.
     - low
     - The analysis is in the core's description (Follower loop core and level shifter, Release overshoot). It shows that 54 mV needs a loop crossing near 130 MHz at the release, or a shunt that takes the whole step within about 1 ns, neither of which fits the 200 uA quiescent limit. ``release_overshoot`` carries its three recorded attempts as out of reach. The shunt's five-sigma idle margin raised the release peak to about 1.95 V, and ``release_peak`` stays open with that figure.
     - ``release_overshoot`` (out of reach), ``release_peak`` (open)

Review of the last stage
------------------------

The landed design was run from a clean clone and again at 20 corner crossings on the extracted core, and supply-ramp decks were written for the power-up. The fixes below were simulated with ``signoff sim`` at the named corners, and the whole set is judged by the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The regulator could stay off for good at power-up. With ``en`` already high, or tied to ``vccd``, while the supplies rose, the enable latch on ``vin`` powered up with ``x`` high and ``xb`` floating, so ``armed`` never rose and the output stayed at 0 V until ``en`` was taken low. With ``vin`` up and ``vccd`` absent, ``vin`` drew 25 uA at tt and 104 uA at 100 C through the half-biased hold inverter.
     - high
     - A ``vccd``-present detector on ``vin`` (released at 0.65 to 0.94 V of ``vccd``) and a low-``vin`` detector (released at 1.51 to 2.53 V of ``vin``) hold the enable latch disabled and armed while either supply is short, and a keeper holds ``xb`` low while ``x`` is high. Every start then passes through the disabled state, which also clears the wake latch. The worst time from the last of the three to within 2% is 384 to 782 ns at the five corners, with ``en`` raised last, already high or tied to ``vccd``, and the same with two time steps. ``vin`` draws 6 to 18 nA with ``vccd`` absent and 11 to 24 nA after its removal. The detectors' standing current raises the disabled current at 100 C to 127 to 308 nA, inside the 1 uA row. The datasheet's power-up paragraph is corrected.
     - ``power_up_wake``, ``power_up_absent``, ``power_up_removed`` and ``power_up_off`` at the five corners
   * - 37
     - The light-load margin was 41.3 deg at fs_hot and 43.0 deg at fs, 3.0 V, 100 C with low passives, because the control current rises at the hot end with low resistors while the light load does not.
     - high
     - The bank's 14 uA minimum load is replaced by a hot load, two 420/1 um PMOS diodes in series from the output, deep in weak inversion, which draw 2.9 uA at tt and 76 and 146 uA at fast_hot and fs_hot. The light-load output pole then rises only at the hot end, where the control current is largest. ``pm_light`` is 58.2 to 70.1 deg at the five corners, and 55.2 deg or more in every sample at tt, slow_cold, fast_hot and fs_hot. The stability crossings at fs and tt are all met (48.4 deg lowest, at fs, 3.6 V, 0 C with low passives). The analysis is in the core's description (Light-load margin and settling).
     - ``pm_light`` at the five corners, ``pm_light_mismatch`` at tt, slow_cold, fast_hot and fs_hot, the crossing run
   * - 38
     - The release peak was 1.946 to 1.987 V at the five corners and above 1.908 V at every crossing, because the shunt's five-sigma idle margin was carried by a 56% rise of a mirrored current.
     - high
     - The shunt's park follows a replica of one shunt finger, so it idles at 0.13 to 0.79 uA in every sample at every corner (10.4 uA at fast_hot before), and its sink holds five standard deviations at every corner. Seven faster release paths were read for faults and tried, and none met the row without costing the 5 mA margin or firing during the step recovery with mismatch. The release peak stays open at 1.953 to 1.986 V, with the records in ``doc/attempts`` and the analysis in the core's description (Release shunt, Release speed).
     - ``shunt_idle`` (met), ``release_peak``, ``release_peak_mismatch``, ``light_release_peak`` and ``model_clock_high`` (open in ``signoff/pending``, their old out-of-reach records withdrawn)
   * - 39
     - The 0.5 to 5 mA step settled in 196.2 ns at fs, 3.6 V, 100 C with typical passives, 3.8 ns inside the limit, on the extracted core.
     - low
     - The hot load shortens the release to 0.5 mA at the hot end, which was the slow edge there, so the step settles in 123.9 ns at that crossing and in 124.9 to 175.1 ns at the five corners.
     - ``step_settle`` at the five corners, ``step_settle_mismatch``, ``step_settle_ss_hot``
   * - 40
     - The last window of the ``regulation`` bench started 390 ns after a 5 to 0.1 mA release that takes 330 to 447 ns to settle, and read 2.6 mV high at fs_hot.
     - low
     - The window opens 790 ns after the release, after the 447 ns that its settling takes at fs_hot.
     - ``regulation``
   * - 41
     - The model's ``wake_boost`` and ``pass_delay`` are fitted on the transistors' cold wake at 0.1 mA, the waveform that the stretch row ``model_wake_match`` compares against.
     - low
     - The model's description says that the row compares a fitted waveform, so it checks the fit and not a prediction.
     - ``model_wake_match`` (stretch)

Review of the plan's second round
---------------------------------

The plan's second round was read against the requirements and the design as built, by hand calculation and small operating-point decks, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - A fast path that pulls node ``x`` down cannot stop the pass device, because the follower holds ``gp`` one source-gate voltage above ``e`` (0.095 V more on ``gp`` for 120 uA more at ``x``, against the 0.38 V a release needs), and extra idle sink at ``x`` breaks the driver sink's headroom at fs, 3.0 V, 100 C.
     - high
     - No path pulls ``x``. Three paths into ``m1`` were built instead (cases 48 to 52): a linear one doubled the loop gain above the high-pass corner and took ``pm_heavy`` at tt to 27.5 deg for a 32 mV lower peak, and at a quarter of the current or behind a low-pass it gained 11 to 13 mV. None is in the netlist.
     - ``release_peak``, ``driver_sink_headroom``, ``inner_pm_light``, ``inner_pm_heavy``
   * - 43
     - A threshold of a few millivolts on the high-passed sense would fire the shunt during every recovery from the 0.5 to 5 mA step, because the 15 ns high-pass shows about 0.3 times the remaining error early in the recovery.
     - high
     - The shunt's threshold stays a ratio above its idle current, five standard deviations at every corner, and the slope sense that would have fired on the recovery (case 69) is not in the netlist. The shunt takes 0.05 to 0.07 pC during the recovery at the five corners and at most 0.47 pC in 45 samples.
     - ``shunt_recovery_charge`` (1 pC), ``step_settle``
   * - 44
     - With ``vin`` up and the regulator enabled, ``vccd`` falling to zero reached neither pull-down of the latch, so the regulator stayed enabled and drew about 180 uA plus the load.
     - medium
     - The ``vccd``-present detector holds the latch disabled whenever ``vccd`` falls, also while enabled. After ``vccd`` is removed, ``vin`` draws 11 to 24 nA at the five corners.
     - ``power_up``
   * - 45
     - The quiescent budget was stale (140 uA planned, 183.3 uA built, 198.4 uA in the worst sample), so 1.6 uA was left for any addition.
     - medium
     - The minimum load from the bank (12.8 uA at tt) became the hot load (2.9 uA at tt). The gain-stage load and the driver sink were tried and kept, because 10% longer resistors or a 48 uA sink cost 1 to 3 deg of ``pm_heavy`` at sf, 3.6 V, 0 C. The budget table is in the core's description (Budgets). The quiescent current at tt is 176.6 uA, 181.5 uA in the worst of 20 samples.
     - ``quiescent``, ``quiescent_mismatch``
   * - 46
     - Neither proposed level shift for a 1.2 V output range works at every corner, and the 1.8 V range's worst mismatch error (34 to 43 mV) is above the 36 mV that 3% of 1.2 V allows.
     - high, for that range
     - The range is not built. It gets its own review before it is built.
     - The range's own review, before it is built (``second_range`` in ``signoff/pending``)
   * - 47
     - In the whole macro, a 3.2 um metal3 ``vout`` strap drops about 7 mV per 100 um at 5 mA (9 mV at 100 C), against about 11 mV left in the output's worst mismatch sample.
     - medium
     - The core's ``vsense`` will be taken from the macro's ``vout`` pin on its own strap. The whole macro is not drawn yet.
     - ``vout_low`` on the whole extracted macro, not built yet (``whole_macro`` in ``signoff/pending``)

Reading of the release fast path
--------------------------------

The release fast path adds ``XMnf``, an NMOS beside ``XMn1`` on ``m1`` whose gate shares the high-passed sense node ``sg``, and ``XMpf``, a copy of the sense bias PMOS that feeds ``m1`` with the same idle current, so that the path adds no current to ``m1`` at rest. A rise of the output lifts ``sg`` through ``XCc``, ``XMnf`` draws more current from ``m1``, and the gain mirror lifts ``e`` and ``gp`` four times that current over the 26 kohm load. This reading was made from the netlist and hand calculation before the path was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - At sf, 3.0 V, 0 C and 5 mA the pass gate sits at the floor where ``e`` is near zero. Any idle current that ``XMnf`` draws from ``m1`` beyond what ``XMpf`` supplies holds ``e`` up by 26 kohm times four times that current, 0.1 V for each microampere, and the output drops out.
     - high
     - Both devices idle near 1 uA and are copies of the sense diode and of the sense bias PMOS, so the imbalance is about 5% of 1 uA (one sigma), and five sigma hold ``e`` up by under 30 mV.
     - ``vout_low_sf`` (sf at 0 and 100 C, 20 samples)
   * - 49
     - Above the high-pass corner near 10 MHz the path adds gain from the output to ``e`` beside that of node ``a``, so the 5 mA crossing moves toward the poles of ``e`` and ``gp`` and the driver loop sees a second input.
     - high
     - The idle current sets the added gain. It is held near that of the degenerated ``XMn1``, and the margins are taken again at every corner.
     - ``pm_heavy``, ``pm_light``, ``inner_pm_heavy``, ``inner_pm_light``, ``pm_heavy_ss_high_vin``, ``pm_heavy_sf_high_vin``
   * - 50
     - A wake ramps the output at about 6 V/us, which the 15 ns high-pass turns into about 90 mV on ``sg``. ``XMnf`` would then draw ten times its idle current from ``m1``, lift ``gp`` and stall the wake.
     - high
     - ``sg`` is held at ground while ``wake`` is high and for about 50 ns after, by the same delayed signal that holds the shunt off, and it returns through the high-pass from below.
     - ``wake_light``, ``wake_heavy``, ``wake_peak`` and the re-enable rows
   * - 51
     - The recovery from the 0.5 to 5 mA step rises at up to 5 mV/ns, so the high-pass lifts ``sg`` by tens of millivolts. The path then lifts ``gp`` against the recovery, and the shunt may fire and take charge from the output.
     - medium
     - The path acts in proportion to the rise and holds no state, so it slows the recovery only while the output rises. The shunt's charge during the recovery gets its own row.
     - ``step_settle`` at every corner, ``shunt_recovery_charge`` (1 pC)
   * - 52
     - While disabled, a path from ``vin`` into ``m1`` would multiply its leakage through the gain mirror.
     - low
     - ``XMpf`` mirrors ``pb``, which ``XMoff7`` parks at ``vin``, so it is off with the sense bias.
     - ``shutdown`` and ``shutdown_all``

The path was then simulated on the schematic at tt (``signoff sim signoff/ldo.toml load_step`` and ``stability`` with ``--schematic --samples 0``). Case 49 holds, and its fix does not mend it. At 1 uA the path nearly doubles the loop gain above the high-pass corner, so the 5 mA crossing moves from 54.7 to 89.5 MHz and ``pm_heavy`` falls from 58.9 to 27.5 deg (``inner_pm_heavy`` from 59.5 to 33.7 deg), while the release peak falls from 1.935 to 1.903 V. Case 51 holds too, because the step settles in 143 ns instead of 117 ns. At a quarter of the current, and at full current behind a 30 MHz low-pass, the path keeps more margin but lowers the peak by only 11 and 13 mV (51.5 and 43.3 deg). The path is therefore not in the netlist, and cases 48, 50 and 52 were not simulated. Two more paths, the shunt's threshold copied into ``m1`` and a charge amplifier ahead of a replica PMOS on ``e``, were tried in single development runs at tt without a reading of their own, and neither was kept. The records of all five are in ``doc/attempts`` (``release_peak_*``).

The row that case 51 names, ``shunt_recovery_charge``, now runs on the present shunt. Its charge above its settled idle over the 300 ns after the 0.5 to 5 mA step is 0.07 to 0.65 pC at four corners and 2.50 pC at fast_hot, where the shunt already idles at 10.2 uA, so the high-pass fires it during the recovery as case 43 predicted.

Reading of the replica park
---------------------------

The native clamp ``XMcl`` took its gate from the sense diode ``db`` and parked the shunt gate ``s`` near 0.54 V at every corner, while the shunt's own threshold falls by about 0.2 V from slow_cold to fast_hot, so the shunt idled at 0.07 uA at slow_cold and 10.4 uA at fast_hot (schematic). The park now comes from a replica. ``XMpk`` (1/8 um, from the sense bias ``pb``) feeds about 0.5 uA into a stack of ``XMkc``, a copy of ``XMcl``, on ``XMkr``, one 5/0.5 um finger of the shunt. ``XMcl`` takes its gate from the top of the stack, ``pk``, so ``s`` sits at the replica's gate voltage less the difference of source-gate voltage between ``XMcl`` at its idle current (the sink's excess over the sense mirror, about 7 uA) and ``XMkc`` at 0.5 uA. The replica sets the shunt near 5 uA, and the native pair's offset, about 14 times in current, brings it under 1 uA. Both terms follow the kit's threshold and temperature. The firing threshold, the sink at 1.56 times the mirrored sense current, is not changed. This reading was made from the netlist, the schematic operating point of the present core and hand calculation before the park was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - Mismatch between ``XMkr`` and the shunt, and between ``XMkc`` and ``XMcl``, moves the park. A sample whose park sits 80 to 100 mV high makes the shunt idle ten times its nominal current, over the 10 uA row.
     - high
     - The replica is one of the shunt's own fingers, and the native pair is two equal devices of 2 um2, so the offset is under 10 mV (one sigma) and five sigma move the shunt current by about three times from its nominal 0.3 to 1 uA.
     - ``shunt_idle`` (15 samples, five corners)
   * - 54
     - The clamp carries the sink's excess over the sense mirror, which spreads with the chain's 8.6% and with the process, so its density against ``XMkc`` is not fixed. A sample with a small excess lifts the park.
     - medium
     - The shunt current follows the ratio of the two clamp currents, so a third of the nominal excess raises the shunt current by about three times at most in weak inversion, still under the row.
     - ``shunt_idle`` (15 samples, five corners)
   * - 55
     - The native pair's offset holds the shunt current fixed only while both devices are in weak inversion. ``XMcl`` at 7 uA may run in moderate inversion, where the offset changes with temperature differently from the shunt's slope.
     - medium
     - The park is simulated at the five corners, and the width of ``XMkc`` trims the offset if the idle current strays from 1 uA.
     - ``shunt_idle``, ``quiescent``
   * - 56
     - At the cold corners the park rises (the shunt idled at 0.07 uA at slow_cold), so the shunt sits nearer conduction there, and the recovery after the 0.5 to 5 mA step or the end of a wake could fire it.
     - medium
     - The firing threshold is unchanged, and the park sits no higher against the shunt's own threshold than at tt today.
     - ``shunt_recovery_charge``, ``step_settle``, ``wake_peak``, ``wake_light``, ``wake_heavy``, the re-enable rows
   * - 57
     - The shunt's bleed of about 10 uA at fast_hot raised the light-load output pole there. Without it ``pm_light`` at fast_hot falls to about 43 deg.
     - high
     - Not mended by the park. The light-load margin is reported at every corner with the park alone.
     - ``pm_light`` (five corners)
   * - 58
     - While ``wd`` holds ``s`` at ground in a wake, ``XMcl`` conducts from ``vin`` through ``XMcs`` into ``XMoff6`` at a current set by its gate, which is now ``pk`` and not ``db``.
     - low
     - ``pk`` sits lower than ``db`` (about 0.6 V against 0.9 V at tt), so that current falls.
     - ``wake_light``, ``wake_heavy``, ``quiescent``
   * - 59
     - While disabled, a current into the stack would be multiplied by the shunt's width ratio into the output.
     - low
     - ``XMpk`` mirrors ``pb``, which ``XMoff7`` parks at ``vin``, and ``XMoff5`` holds ``s`` at ground until ``ready``.
     - ``shutdown`` and ``shutdown_all``

Reading of the matched threshold
--------------------------------

The shunt's threshold was a ratio of 1.56 between the sink ``XMso`` on the bank and the mirrored sense current, because the ratio carried the mismatch of five pairs (8.6%, Release shunt, Idle margin), and the 15 ns high-pass let the recovery from the 0.5 to 5 mA step lift ``sg`` by about 30 mV at tt, close to the release's own 25 mV at 4 ns. The sink now takes its gate from ``dbf``, a 30 ns low-pass copy of the sense diode ``db`` (``XRlp``, 60 kohm, and ``XClp``, 0.5 pF), so that it and the sense device ``XMsg`` are copies of the same diode and the bank unit, the sense bias sink and the sense bias mirror leave the ratio. The chain's sigma is then that of ``XMsg`` (2.7%), ``XMso`` (1.4%) and the sense mirror (3.3%), 4.5% in all, and the ratio falls to 1.3 (5.8 sigma). The high-pass is shortened to about 5 ns (``XCc`` 0.2 pF, ``XRhp`` 10 kohm, with the diode's own 15 kohm), so that a recovery at 2 to 5 mV/ns lifts ``sg`` by 10 to 25 mV while the release, at 9 mV/ns two nanoseconds into its ramp and faster after, lifts it by about 17 mV at 4 ns and 30 mV at 6 ns. This reading was made from the netlist, the schematic waveforms of the present core at tt and hand calculation before the change was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - A sample in which the mirrored sense current exceeds the sink holds ``s`` up, and the shunt idles at hundreds of microamperes, as one sample of the first drawing did.
     - high
     - The ratio of 1.3 is 5.8 standard deviations of the chain that remains. The devices that left the ratio still set the idle current, which moves the sink and the mirror together.
     - ``shunt_idle`` and ``quiescent_mismatch`` (15 samples, five corners), ``release_peak_mismatch``
   * - 61
     - The high-pass current flows through ``XRhp`` into ``db`` during a release and lifts it, and with it the sink's gate, which raises the threshold as the output rises.
     - high
     - ``XMso`` sees ``db`` only through the 30 ns low-pass, so in the 12 ns of the release its gate moves by under a third of the rise of ``db``. On a slow rise, such as a recovery, the threshold follows ``db`` and rises with the sense, which holds the shunt off.
     - ``release_peak``, ``shunt_recovery_charge``
   * - 62
     - The lower ratio may let the recovery fire the shunt at the corners where it rises at 5 mV/ns, which takes charge from the recovering output and slows the settling.
     - medium
     - The shorter high-pass limits the recovery's sense to the slope times 5 ns. The charge row holds it at 1 pC.
     - ``shunt_recovery_charge``, ``step_settle`` and ``step_settle_ss_hot`` at the five corners
   * - 63
     - After ``ready`` the low-pass holds ``dbf`` low for about 100 ns, so the sink takes less than its share, and ``s`` would rise as soon as the off switches open.
     - high
     - ``XMoff5`` and ``XMoff6`` hold ``s`` at ground until 50 ns after ``wake`` falls, which is at least 200 ns after ``ready``, five low-pass time constants.
     - ``wake_light``, ``wake_heavy``, ``wake_peak``, the re-enable rows
   * - 64
     - The clamp carries the sink's excess over the mirror, which falls from about 7 to about 3.7 uA, so the native pair's offset shrinks and the park rises by about 20 mV, which doubles the shunt's idle current.
     - medium
     - The width of ``XMkc`` is set again so that the shunt idles under 1 uA at the five corners.
     - ``shunt_idle`` (15 samples, five corners)
   * - 65
     - While disabled, ``dbf`` must not hold the sink on or float high.
     - low
     - ``db`` falls with ``pb``, which ``XMoff7`` parks at ``vin``, and ``dbf`` follows it through the low-pass. ``XMoff5`` holds ``s`` at ground while ``ready`` is low.
     - ``shutdown``, ``shutdown_all``
   * - 66
     - The shorter high-pass passes the end of a wake's ramp (6 mV/ns, 30 mV on ``sg``) more quickly, and the lower ratio would fire on it.
     - medium
     - The sense settles within five time constants, about 25 ns, of the ramp's end, inside the 50 ns for which ``wd`` holds the shunt off.
     - ``wake_peak`` and the wake rows at the five corners

The matched threshold was then simulated on the schematic at the five corners (``load_step`` and ``quiescent``, ``--schematic --samples 0``, on a scratch copy of commit 9bb256b). The ratio of the sink to the mirror output came out at 1.11 at fast_hot and 1.56 at slow_cold for a design value of 1.33, so the sense pair's shared gate does not hold the ratio over process and temperature, and case 60 would need a larger nominal ratio. The shorter high-pass, case 62, cut the recovery's charge to 0.01 to 0.08 pC but cut the release's sense with it: ``db`` rose with ``sg`` through the 10 kohm resistor, ``XMsg`` gained only 3.9 uA by 12 ns, and the release peak rose from 1.9365 to 1.9667 V at tt. The change is not in the netlist, and its record is in ``doc/attempts`` (``release_peak_matched_threshold``).

Reading of the current-mode sense
---------------------------------

The current-mode sense replaces the high-pass of ``XCc`` and ``XRhp`` with a low-impedance input. ``XCc`` (0.1 pF) takes the output into node ``d``, the source of a common-gate NMOS ``XMfa`` (16/1 um, gate on ``db``) and the drain of ``XMfm`` (2/2 um). ``XMfb`` (1/4 um, from ``pb``) feeds 1 uA into ``xf``, the drain of ``XMfa`` and the gate of ``XMfm``, so the pair is a flipped voltage follower that holds ``d`` still and takes the capacitor's current, 0.1 pF times the output's slope, into ``XMfm``. ``XMsg`` takes its gate from ``xf`` and is four times ``XMfm``, so it idles at 4 uA as before and adds four times the capacitor's current. The sense mirror, the sink ``XMso`` and the ratio of 1.56 are unchanged, so the idle margin is that of Release shunt, Idle margin. The threshold is then a slope, 0.56 uA over 0.1 pF or about 5.6 mV/ns, and the sense current follows the slope within the follower's own time constant (about 2 ns at rest) instead of the rise over 15 ns. This reading was made from the netlist and hand calculation before the sense was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 67
     - The follower is a loop of two poles, ``xf`` with the gates of ``XMfm`` and ``XMsg`` (about 60 fF) and ``d`` with the capacitor's bottom plate, and it may ring on a release, which would fire the shunt late or twice.
     - medium
     - At 1 uA the loop crosses near 75 MHz and the pole at ``d`` is near 220 MHz, about 70 deg of margin. The load-step waveforms are read at the five corners.
     - ``release_peak``, ``shunt_recovery_charge``
   * - 68
     - ``d`` sits only the difference of two source-gate voltages above ground (``XMdb`` at 2 uA against ``XMfa`` at 1 uA), so ``XMfm`` may enter triode and the follower lose its gain at some corners.
     - medium
     - ``XMfa`` is 16/1 um, wide and short, so ``d`` sits near 0.1 V.
     - ``shunt_idle`` and the release rows at the five corners
   * - 69
     - A slope threshold of 5.6 mV/ns lies close to the recovery's 5 mV/ns at the fast corners, and it moves with the bias current and the capacitor.
     - high
     - The charge row holds the shunt's work during the recovery at 1 pC.
     - ``shunt_recovery_charge``, ``step_settle`` at the five corners
   * - 70
     - A wake's ramp of about 6 mV/ns is over the threshold.
     - medium
     - ``wd`` holds ``s`` at ground until 50 ns after ``wake`` falls, and the follower holds no charge once the ramp ends.
     - ``wake_peak``, the wake rows
   * - 71
     - The follower's mismatch between ``XMfm`` and ``XMsg`` enters the ratio as the old pair of ``XMdb`` and ``XMsg`` did, but at a quarter of the reference's area.
     - medium
     - ``XMfm`` is 2/2 um, half of ``XMdb``, so the pair's sigma is about 5.5% instead of 4.7%, and the chain's 8.9% leaves a ratio of 1.56 at 5 sigma.
     - ``shunt_idle`` (15 samples, five corners), ``release_peak_mismatch``
   * - 72
     - While disabled, ``xf`` must not float high and hold ``XMsg`` on.
     - low
     - ``XMfb`` mirrors ``pb``, which ``XMoff7`` parks at ``vin``, and ``XMoff8`` parks ``m2``.
     - ``shutdown``, ``shutdown_all``
   * - 73
     - The slope sense lets the shunt go as soon as the output stops rising, before the loop has lifted ``gp``, so the output may rise again once the shunt is off. Widening the recharge copy (``XMni``, ``XMpi1``, ``XMpi2``) to push node ``a`` harder while the shunt conducts could then ring the output down, as the shunt's threshold copied into ``m1`` did.
     - high
     - The copy is widened to about 1/17 of the shunt, so that 1 mA of shunt current lifts ``a`` at about 12 mV/ns against the Miller capacitor, and the output after the release is read for a dip below the settled level.
     - ``release_peak``, ``release_overshoot``, ``step_settle``, ``light_release_low``

The current-mode sense was then simulated on the schematic (``load_step`` and ``quiescent``, ``--schematic --samples 0``, scratch copies of commits 7cbe7f0 and 5ca49f5). Case 68 held with the 16/1 um common-gate device, whose source sat at 0.12 V, and a native device mended it. Case 67 did not appear, but at 1 uA the follower was about 5 ns slow. At 3.4 uA it fired the shunt to 1 mA 10 ns after the edge, and case 73 then held: the sense let go as the output stopped rising, and the output peaked later and higher (1.960 V at tt). With the recharge copy at 1/8 of the shunt the peak was 1.922 V at tt and 1.981 V at fs_hot. Case 69 then set the capacitor: the threshold follows ``ib_core``, so it is lowest at slow_cold, where the recovery fired the shunt for 1.33 pC with 0.5 pF, and highest at fs_hot. At 0.48 pF the recovery's charge is 0.73 pC at slow_cold and the schematic peak 1.903 to 1.947 V, and that sizing was committed and drawn (commits e468b75 and 0ed8e44). On the extracted core cases 67 and 69 then held. The drawn wiring on ``xf`` and ``d`` slowed the follower, so the shunt fired after the peak at slow_cold (1.965 V) and rang the output down, and after the step's fall the follower overshot as it recovered and fired the shunt for 4.8 pC, with the settling at 254 ns. The netlist and the drawing were returned to the replica park alone (commit 94b45ce). Its record is in ``doc/attempts`` (``release_peak_current_mode_sense``).

The replica park is in the netlist (commit 7b0332a) and was simulated on the schematic and on the extracted core at the five corners, with 15 mismatch samples of ``shunt_idle`` at each. The first run, at 0.5 uA into the stack, put the shunt at 1.0 to 2.4 uA, so case 55 was trimmed by halving that current (``XMpk`` 1/16 um) rather than by widening ``XMkc``. Cases 53 to 56 then hold as fixed: the shunt idles at 0.37 to 0.87 uA at the five corners on the extracted core, where it idled at 0.07 to 10.4 uA, and ``shunt_recovery_charge`` is 0.13 to 0.26 pC. Case 57 holds and is not mended: without the bleed, ``pm_light`` on the extracted core is 42.0 deg at fast_hot and 41.1 deg at fs_hot.

The current-mode sense was then drawn again (commit 8854a12), with ``XMfb`` in the shunt row so that ``xf`` has no spine (14 fF) and ``d`` on the capacitor's top plate (43 fF), and with the recharge copy at a seventeenth of the shunt, the size that case 73 names. On its extracted core at the five corners the release peak is 1.939 to 1.972 V, 6 to 18 mV under that of the replica park alone, ``shunt_recovery_charge`` is 0.03 to 0.47 pC, ``step_settle`` 97 to 175 ns, and the margins, the wakes and the wake peak hold their rows. With the copy at an eighth of the shunt the same drawing settled in up to 341 ns, which is case 73's ringing. This sense is in the netlist. Cases 69 and 71 stand as written: the threshold slope moves from 3.9 to 6.8 mV/ns over the corners, and the idle ratio is 1.50 at fast_hot, 4.5 standard deviations of the chain, which the 15 samples of ``shunt_idle`` at each corner test but do not prove.

With the hot load merged, the rows' mismatch samples on the extracted core showed case 69 in a sample: at slow_cold the sense fired during the step recovery for 16 pC and the step settled in 222 ns. The current-mode sense was therefore withdrawn, and the high-pass sense with the replica park stands, with its sink ``XMso`` widened to 25/2 um so that its idle ratio is 1.58 at fast_hot, 5.3 standard deviations of its chain, where it had been 1.42. The new row ``shunt_recovery_charge_mismatch`` holds case 69's charge in 45 samples.
