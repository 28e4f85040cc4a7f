Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases by
hand. A second reading of the plan and the specification added cases 10 to 12. Each row names the
run that now covers the case, or the part that is still to come and stands in ``signoff/pending``.
Row names in the last column are rows of ``signoff/gumra.toml`` or of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 2f0 trap resonates with the choke and a 2 to 4 pF array near 3f0 (19 to 63 ohm), so the
       drain falls below the stack inside the pulse at ss and peaks at 3.4 to 4.6 V at ff_hot.
     - Blocks pout, ampm and ripple; breaks the cascode rating
     - No trap. Plain choke, series coil and shunt capacitor, with the array's capacitance at the
       drain and the choke's DC drop counted in the headroom line.
     - ``match`` bench prints the load at f0 and the impedance at 2f0 to 5f0 at the cap corners of
       tt, ss and ff (row ``match_loss``); ``tx`` prints the drain minimum and peak (rows
       ``headroom``, ``drain_peak``)
   * - 2
     - A switch sized for 0.1 V at ss needs 1.7 to 3.2 mm of gate in all, so vdd power reaches 16 to
       28 mW and efficiency at ff_hot falls to 25 to 28%.
     - Blocks efficiency
     - Switch placed below the current source with the whole of vdd on its gate, sized from its
       ss_hot on-resistance; vdd budget taken from its gate charge.
     - ``unit`` bench at ss_hot (row ``switch_drop``); ``tx`` prints vdd power and efficiency at every
       corner (row ``efficiency``)
   * - 3
     - Conduction set on the gate at vdd/2 shrinks to about 21% at ss, so I(f0) falls and pout is
       12.3 to 12.6 dBm.
     - Blocks pout; the 25% technique is lost
     - Conduction defined on the unit drain current at half height, 25 +- 1% at every corner; Ip
       raised to 160 mA; match designed across the cap corners.
     - ``pulse`` bench per weight at every corner (rows ``conduction_low``, ``conduction_high``);
       ``tx`` pout at ss_cold and ss_hot (row ``pout``)
   * - 4
     - A 3% shorter pulse in the 1, 2 and 4 unit drivers makes code 7 worth 6.3 units of carrier,
       DNL(8) = +0.71 LSB, which a DC DNL cannot see.
     - Breaks the carrier DNL requirement
     - Conduction equal within 0.5% across the weights; the model fits one gate waveform per weight.
     - ``pulse`` bench (row ``conduction_match``); ``model_dnl`` bench, which fits each sample's
       cells from their own gate waveforms (row ``dnl_model``)
   * - 5
     - The decoder's clock-to-output spans 0.12 to 0.45 ns against a 375 ps low time of the pulse,
       so a word change can cut a carrier pulse short.
     - Breaks the clean word change
     - A latch in each driver passes en only while the pulse is low; the clk_w phase keeps every en
       change at least 50 ps away from the latch closing.
     - ``word`` bench at ss_hot and ff_hot with the decoder delay at 120 and 450 ps (row
       ``word_runts``)
   * - 6
     - The rising-step rule as first written passes a dead 4-unit cell (59/56) and even dead LSB
       cells (56/56).
     - The function rows could not fail
     - A step counts when its ratio is at least 1 + (c(k)/c(k-1) - 1)/2.
     - ``tests/test_measure.py`` (both cases give 6 steps) and ``tests/test_post.py``
   * - 7
     - Four corners with 30 samples made 270 to 320 CPU-minutes, past the 30-minute CI aim.
     - Breaks the CI time aim
     - bw at the typical corner only, one DC sweep a dnl sample, faults aimed at short benches.
     - The timed whole ``signoff run`` in CI
   * - 8
     - iref given as 50 to 100 uA scales power and swing from 8 dBm to a 4.0 V drain peak.
     - Breaks pout and the rating over the pin range
     - iref is fixed at 100 uA; the datasheet is to show power and drain peak at +-10%.
     - ``make iref`` runs tx and step at ss_cold and ff_hot with iref_dc at 90 and 110 uA; the
       datasheet gives its figures
   * - 9
     - A replica of 1/24 to 1/48 of a unit gives the full-scale current a common error of 7 to 10%
       (1 sigma), which DNL normalises away and pout never samples.
     - Costs margin at the pout limit
     - Replica and mirrors sized for 3% or less (1 sigma) on full scale.
     - ``dnl`` bench prints the full-scale current (row ``fullscale_spread`` over 30 samples)
   * - 10
     - With the plan's 11 to 16 ohm at 2f0, 0.5 to 0.8 V of second harmonic pulls the drain below
       the stack plus 30 mV at vcasc = 1.62 V; tilting the load to recover it drives the drain to
       3.4 to 3.7 V at ff_hot, and no locked row limits the drain peak.
     - Breaks headroom or the cascode rating
     - Lower Z(2f0) with more drain capacitance and a smaller choke; gate the drain peak at every
       corner.
     - ``tx`` at every corner (rows ``headroom``, ``drain_peak``); ``match`` prints Z(2f0)
   * - 11
     - With both carrier clocks stopped high, reset clears the decoder but the driver latches hold
       the old word, so all switches stay on and the array draws about 160 mA DC.
     - Overstresses the drain wiring; breaks the reset promise
     - The pulse generator gates the pulse with rst_n, which stops conduction and opens the
       latches.
     - ``reset`` bench with both clocks held high (row ``reset_off``)
   * - 12
     - The rows are required on the extracted core, but the locked configuration judges
       schematics, and the plan has no DRC, LVS or extracted run; drain wiring capacitance can move
       the match and efficiency unseen.
     - Rows could pass on the schematic alone
     - A configuration of kind analog for the drawn gumra_array with DRC and LVS, and the
       transistor rows run on its extracted netlist.
     - ``signoff/gumra_array.toml`` (DRC, LVS and the drawn core's own row), and every transistor
       row on the extracted netlist

Review after the first build
----------------------------

The first whole circuit was read as netlists and waveforms, and a fresh reading of the next step
(closing the corners, drawing and extracting the array) found cases B1 to B6. The 2f0 trap that
B4 proposes was then read on its own, which found B7 to B10.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - After the switch gate falls, the stack's inner nodes charge from the drain for about
       200 ps, so 27% of the drain charge flows after turn-off and the unit's I(f0)/Idc is 1.47
       against 1.80 for a 25% rectangle.
     - Blocks efficiency
     - The switch is moved between the cascode and the current source, so only the cascode source
       charges from the drain (``doc/output_stage.rst``). I(f0)/Idc rose to about 1.60.
     - ``pulse`` bench per corner (row ``unit_f0_ratio``, aiming at 1.7); ``tx`` efficiency
   * - B2
     - The drain minimum at code 63 was 0.64 V at ss_cold and tt against the 0.48 V row, so
       0.16 V of swing went unspent.
     - Costs efficiency and pout
     - The load is raised with the new drain network until the slowest corner sits near the
       headroom row and ff_hot stays under 3.3 V.
     - ``tx`` at every corner (rows ``headroom``, ``drain_peak``)
   * - B3
     - After a 0 to 63 step the supplies ring at about 450 MHz for 20 ns (1 nH bond wires against
       undamped decoupling), moving the carrier by +-3% for four to five words.
     - Breaks amplitude accuracy after steps, headroom and the rating
     - Damped decoupling on vcasc and vdd.
     - ``step`` bench at every corner (rows ``step_settle``, ``step_headroom``,
       ``step_drain_peak``)
   * - B4
     - With the MIM capacitors at their corners and the landed gate energy, an ideal-pulse
       harmonic sum bounds the plain network at 28.0% at the worst corner, with pout and the
       drain peak both on their limits.
     - The efficiency row cannot be met with the plain network
     - A series trap at 2f0 from the drain to vss, with the choke resonating the array and the
       trap's f0 capacitance; the bound rises to 32.7% with 8% edges.
     - ``match`` bench Z(2f0) and Z(3f0) at the cap corners; ``tx`` efficiency, headroom and drain
       peak at every corner
   * - B5
     - Magic extracts one device per gate finger, about 2,270 devices for the array, so tx would
       take about ten times longer.
     - Breaks the CI time aim
     - Parallel fingers are merged in the extracted netlist.
     - Timed whole ``signoff run`` with the extracted array
   * - B6
     - With Q = 10 coils the choke's parallel resistance and the series coil's resistance take
       1.1 dB or more at any useful drain capacitance, so the project's 1.2 dB ``match_loss`` row
       has no margin with the plain network.
     - The row cannot be met as planned
     - Carried in the efficiency budget; the row stays and its loss is shown by the ``match``
       bench at every corner.
     - ``match`` bench (row ``match_loss``)
   * - B7
     - The trap is inductive above 2f0 and resonates with the array near 5 GHz, so a 0 to 63 step
       overshoots the settled drain peak by about 0.1 V for three cycles.
     - Breaks the 3.3 V rating after steps
     - The settled ff_hot peak is held near 3.2 V.
     - ``step`` bench (row ``step_drain_peak``)
   * - B8
     - Each 0.1 nH of lead and return in the trap loop lowers its resonance by about 4%, and Z(2f0)
       at MIM wcs doubles.
     - Breaks headroom
     - 0.1 nH of lead and return is part of ``gumra_match``, and the trap coil is sized for the
       whole loop.
     - ``match`` bench Z(2f0) at the cap corners; ``tx`` headroom
   * - B9
     - Z(3f0) stays near 13 ohm only while the array keeps its capacitance; a smaller array moves
       the trap's anti-resonance toward 3f0.
     - Breaks the rating and headroom after a stack rework
     - Trap and choke are set on the reworked array with Z(3f0) held at 15 ohm or less.
     - ``match`` bench at every corner (row ``match_z3``)
   * - B10
     - Away from 2.0 GHz the anti-resonance nears 2f or 3f, and the drain crosses its limits at
       1.8 and 2.2 GHz while power stays within 0.55 dB.
     - Breaks the limits off the centre frequency
     - ``bw`` prints the drain minimum and peak at each frequency, and the carrier range where
       both hold is stated with the results.
     - ``bw`` bench

Review of the changed output stage
----------------------------------

The changed plan (switch between cascode and current source, 2f0 trap, damped supplies, trimmed
pulse path) was read by one fresh reader who had only the specification and ``doc/output_stage.rst``.
It worked the cases in about 350 short ngspice runs of its own decks at ss_hot, ss_cold, ff_hot and
ff_cold, with ideal vbn and vcg and either ideal or kit-device gate drivers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A damping resistor in series with the vcasc decoupling carries the choke's RF current and
       takes 28 to 32% of the drain power, so pout falls to 11.6 dBm and efficiency to 20.8% at
       ss_hot.
     - Breaks pout and efficiency
     - The 101 pF bypass at the choke's cold end stays undamped, and a separate 300 pF and 2 ohm
       snubber sits beside it in ``gumra_match``.
     - ``match`` bench loss (row ``match_loss``); ``step`` and ``tx`` at every corner
   * - R2
     - The same series resistor on vdd lets the driver supply dip to 1.024 V at ss_hot, so the
       switch-gate peak falls by 66 mV and pout to 11.7 dBm.
     - Breaks pout and efficiency
     - No resistor is placed in series with any vdd decoupling. A vdd snubber beside the driver
       decoupling was tried at tt and made the settling worse (0.32 against 0.15 LSB), so it was
       not kept. The ``step`` row still misses at ss_cold and ss_hot (5.6 and 4.7 LSB), where the
       gate amplitude follows the ringing vdd; it stands in ``signoff/pending``.
     - ``step`` bench at every corner (row ``step_settle``); ``tx`` pout
   * - R3
     - Efficiency at ff_hot stays under 28% even with ideal supplies once real drivers are counted
       (26.5% at best with kit inverters trimmed to 25% conduction), so the 32.7% bound leaves no
       room there.
     - Blocks efficiency
     - Less gate energy in the pulse generator and drivers, and the drain swing spent up to the
       peak limit at ff_hot. Recorded attempts are in ``doc/failures/efficiency_attempts.rst``.
     - ``tx`` efficiency at ff_hot (row ``efficiency``)
   * - R4
     - After a 0 to 63 step the first cycle peaks at 3.38 V at ff_hot and 3.43 V at ff_cold.
     - Breaks the 3.3 V rating after steps
     - Z(3f0) held at 9 to 10 ohm and the settled ff_hot peak at 3.03 V; the step bench gives
       3.06 V at ff_hot.
     - ``step`` bench at every corner (row ``step_drain_peak``); ff_cold in the crossed-corner run
   * - R5
     - Z(3f0) is 16.4 to 18.5 ohm over the cap corners, because the trap is inductive at 3f0.
     - Breaks headroom and the rating
     - A 1.6 nH trap loop (1.5 nH coil and 0.1 nH lead, 0.99 pF) on the drawn array, whose
       wiring adds about 0.4 pF at the drain, gives 9.1 to 10.3 ohm.
     - ``match`` bench at every corner (row ``match_z3``)
   * - R6
     - With the switch in the middle the pulsed unit current peaks at 2.96 to 3.08 mA at ff
       against the replica's 2.5 mA, so the array peaks at 187 to 194 mA.
     - Raises the drain peak
     - Kept: the peak comes from charge sharing at turn-on and is budgeted in the drain peak.
     - ``tx`` and ``step`` drain peak at ff_hot
   * - R7
     - The 0.48 V headroom row sits on the stack's knee, where the unit current is already 92 to
       96% of its value at vcasc.
     - Costs pout margin
     - The row stays as it is; the knee shows in AM-AM and AM-PM at code 63.
     - ``tx`` headroom and AM-PM at every corner
   * - R8
     - With both clocks stopped high and rst_n high, every latched cell conducts DC (157 mA at
       code 63, ff_hot).
     - Overstresses the drain wiring
     - rst_n already gates the pulse (case 11). The datasheet requires rst_n low before the
       clocks stop; no clock-loss detector is built.
     - ``reset`` bench (row ``reset_off``)
   * - R9
     - An eighth-of-a-unit replica fed with 100 uA gives 0.8 mA a unit, and an eighth of a
       12-finger cascode cannot be drawn.
     - Plan text only
     - The replica is fed 320 uA by a 5:16 pmos mirror from iref, and its cascode is 20 um in two
       fingers, as ``gumra_bias`` already had; the plan now says so.
     - ``dnl`` bench full-scale current (row ``fullscale_spread``)
   * - R10
     - Z(2f0) stays under 4 ohm only for a trap lead of 0.06 to 0.13 nH.
     - Costs headroom
     - The 0.1 nH lead stays in ``gumra_match``; the match is outside the drawn core, so its lead
       must be re-centred on the drawn loop when the match is laid out.
     - ``match`` bench Z(2f0) at every corner; listed in ``signoff/pending`` under ``match_layout``

Review of the conduction loop
-----------------------------

A loop that servoes the pulse width was planned (``doc/failures/conduction_attempts.rst``,
attempt 3): a quarter-unit sense cell driven from the pulse net sinks from vctl, a 100 uA leg of
the bias mirror sources into it, 2 pF integrates the difference, and vctl starves the first clk_q
inverter. One fresh reader with only the specification and that plan worked it on the schematic
array at ss_cold, tt and ff_hot in its own decks. The loop was not built, so every row below is
covered by the run that found it and by the pending conduction rows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - A starved start edge can only narrow the pulse. At ss_cold the open loop is already under
       25%, so vctl pins at vdd and the array conducts 16.8 to 18.6% with a 28 um starving nmos,
       or not at all with 7 um.
     - High
     - Control the end edge instead. A scratch sweep on the extracted array reached 25% at every
       corner that way, at 95 points a volt at ss_cold.
     - Open-loop vctl sweeps of the pulse bench (attempt 3)
   * - L2
     - The pulsed sense current peaks at 172 uA at ss_cold and 535 to 601 uA at ff_hot against
       the DC 400 uA, so at ff_hot the closed loop settles with the array at 19.7 to 21.1%.
     - High
     - Not built. A sense that follows the width at half height (a unit driver into a unit cell
       with its drain near vcasc) is still to be found.
     - Closed-loop pulse bench at ff_hot; rows ``conduction_low`` and ``conduction_high``
   * - L3
     - Between 0.8 and 1.2 V the sense current moves by 34 uA/V, a time constant near 59 ns, and
       at tt the width still drifts from 28.9 to 26.8% at 36 ns after reset release.
     - High
     - Not built. A preset of vctl during reset and a faster integrator would be needed, and the
       transient benches would still have to wait for the loop.
     - Closed-loop start-up run at tt (385 s of CPU for 36 ns)
   * - L4
     - In 40 fixed-seed DC samples the sense cell against its reference leg moves the target
       width by 0.87 points (one sigma) at ss_cold and 0.62 at ff_hot.
     - Medium
     - Not built. The sense current source would need several units of area, placed with the
       replica.
     - DC mismatch run at ss_cold and ff_hot
   * - L5
     - At ff_hot vctl = 0.5 V gives no pulse, and the settled point (0.62 V) lies 0.1 V above it.
     - Medium
     - Not built. A parallel unstarved path bounds the delay, as in the end-edge sweep.
     - Open-loop vctl sweep at ff_hot
   * - L6
     - If the loop is still moving during the stepped transient, the start edge drifts by about
       10 ps between code 8 and code 63, 3.8 degrees of carrier phase that reads as AM-PM.
     - Medium
     - Not built. The stepped codes may only start once vctl has settled.
     - Calculation from the tt start-up run
   * - L7
     - With both clocks stopped high the sense cell pulls vctl to 0 V, so on restart the pulse
       stays off for about 10 ns while vctl climbs back (calculation only).
     - Low
     - Not built. The preset of L3 covers it.
     - None run

Review of the driver bleeders
-----------------------------

The bleeder and damper in each driver (``doc/failures/supply_ringing.rst``) were read by one fresh
reader with only the specification and a short plan of the change, who ran the step, tx, word and
reset benches on the extracted array at the locked and crossed corners, with the reference current
and the bleeder resistor moved in scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - With iref 10% high the step settles to 0.64 LSB at ss_cold and 0.65 LSB at ss_hot, because
       part of the disturbance that the bleeder offsets is the array's own current step, which
       scales with iref while the bleeder current does not. At nominal iref the margin was
       0.007 LSB.
     - High
     - The bleeder resistor is 7.2 um long instead of 8 um (about 10% more current). The benches'
       reference current is now the parameter ``iref_dc``.
     - ``step`` at every corner; ``signoff sim signoff/gumra.toml step --corner ss_cold --at
       iref_dc=90u,110u`` gave 0.07 and 0.42 LSB
   * - D2
     - In reset every enable is low, so every bleeder conducts: vdd takes 41.5 mW at tt in reset
       against 3.1 mW without the bleeders.
     - High
     - Each bleeder is switched by a nor of the latched enable and the inverted rst_n, so it is
       off in reset. Its turn-on at reset release rings vdd for about 10 ns, so the step bench
       holds code 0 for four words after reset and the word bench holds code 7 until 22 ns
       after reset release. With the first change 6 ns after release the word bench counted 2
       to 3 runts at ss_hot and 1 at ff_hot.
     - ``step`` at every corner and at the crossed corners; ``word`` at ss_hot and ff_hot
   * - D3
     - Because the bleeders draw more than the drivers' own change, vdd power rises as the code
       falls (44.6 mW at code 8 against 32.6 mW at code 63 at tt), and efficiency at code 8 falls
       from 1.9 to 0.6%. With the built bleeder (D1, D2) vdd takes 48.4 mW at code 8 and 32.5 mW
       at code 63.
     - Medium
     - Kept, because no damping of the supply reaches the settling row. ``tx`` prints vdd power at
       each stepped code, and the back-off cost is stated with the results.
     - ``tx`` (figures ``pvdd_c8_mw`` to ``pvdd_c63_mw``)
   * - D4
     - The step bench runs at reltol 1e-3, and at ss_cold the figure moves from 0.493 to 0.432 LSB
       at 1e-4, nine times the margin it then had.
     - Low
     - Kept at 1e-3 for run time, because the margin is now above 0.2 LSB at every locked corner,
       more than three times that error.
     - ``step`` at every corner
   * - D5
     - The efficiency figure in ``signoff/pending`` (21.5% at tt) did not match a fresh run
       (21.2% without the change, 21.0% with it).
     - Low
     - The pending figures are restated from the whole run.
     - Whole ``signoff run``

Review of the drawn array
-------------------------

The design of commit 20bdbcf (drawn and extracted array, 2f0 trap, driver bleeders) was run whole
on a clean clone and read as waveforms, and scratch runs of the pulse bench probed one weight-8
cell at tt and ss_hot on the schematic array with the extracted wire loads added. A fresh reading
of the efficiency budget against those waveforms found C6 to C10.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - After the switch gate falls the unit current decays over about 300 ps while the cascode
       source (about 170 fF) climbs from 0.30 to 0.62 V, so 24% of the charge flows outside the
       pulse. I(f0)/Idc is 1.37 to 1.44 against 1.6 needed at ss_hot.
     - Blocks efficiency
     - Three variants of the unit and drive on a one-unit probe reached 1.52 to 1.54 at ss_hot
       (``doc/failures/unit_probe.rst``). The row stays pending.
     - ``pulse`` at every corner (``f0_ratio_w1`` to ``f0_ratio_w8``, row ``unit_f0_ratio``)
   * - C2
     - The switch turns on near the top of its gate swing, so the cell loses 4 to 11 points of
       the 31 to 33% pulse net and each cell's weight follows its own threshold at ss.
     - Blocks pout and ``dnl_model``
     - Not reached. The gap is now printed per weight.
     - ``pulse`` (``conduction_net_pct``, ``conduction_gap_w1_pct`` to ``conduction_gap_w8_pct``);
       ``model_dnl``
   * - C3
     - The carrier follows vdd at ss_cold, and the bleeders that answer it hold vdd power near
       49 mW at code 8 against 32.5 mW at code 63.
     - Back-off efficiency
     - Sensitivity printed. The bleeders stay until it is about ten times lower.
     - ``vstep`` at ss_cold (stretch row ``vdd_sensitivity``); ``tx`` (``eff_c16_pct``,
       ``eff_c32_pct``)
   * - C4
     - Switch gates, drivers and pulse generator take 42.3 mW at ff_hot, 34% of the supply.
     - Blocks efficiency
     - Switch narrowed from 44 to 36 um a unit by its own overdrive, drivers scaled by 0.82.
     - ``unit`` at ss_hot (row ``switch_drop``); ``tx`` (``pvdd_mw``); ``pulse``
       (``pvdd_unit_uw``)
   * - C5
     - About half of the 1.27 dB match and choke loss is the choke resonating 4.7 pF of drain.
     - Costs efficiency
     - Left to the step that sets the load. The row stays pending.
     - ``match`` at every corner (row ``match_loss``)
   * - C6
     - The budget read the swing from the drain minimum. The DFT gives V1 of 0.71 V at ss_hot, so
       13 dBm at ss needs 56 mA of fundamental, and the fundamental at ff_hot over ss_hot may be
       1.18 at most (1.36 now).
     - Blocks pout at ss
     - The drain's fundamental is now printed. The load is left to the next step.
     - ``tx`` (``drain_v1_v``) at every corner
   * - C7
     - After a 0 to 63 step the drain minimum falls a further 0.10 to 0.12 V for two cycles.
     - Blocks ``step_headroom`` if the load is raised
     - The settled minimum at ss is to be held near 0.61 V when the load is set.
     - ``step`` (rows ``step_headroom``, ``step_drain_peak``)
   * - C8
     - The switch gate alone takes 57 fF at ff_hot, and no probe had shown 1.6 on the drawn gate
       load at ss_hot.
     - Blocks efficiency at ss
     - Probe run before the array changed. It reached 1.52 to 1.54, so the row is recorded as out of
       reach by three attempts.
     - ``pulse`` and ``tx`` at ss_hot; ``doc/failures/unit_probe.rst``
   * - C9
     - A bias loop on the mean unit current reads zero in reset and its 150 pF plant settles in
       about 72 ns, so tx would read code 63 with 41% of the start error left.
     - Blocks ``step_settle`` and tx run time
     - Not built.
     - None run
   * - C10
     - The bleeders are off at code 63, so removing them gains nothing at the row's code, and
       without them step_settle was 4.74 LSB at ss_cold.
     - Blocks ``step_settle``
     - Kept, because the vdd sensitivity is not ten times lower.
     - ``step`` at every corner

Review of the narrower switch
-----------------------------

The second pass on the unit and its drive (then a section of
``doc/output_stage.rst``, now its "Drive") was read by one fresh reader with only the specification and that plan. It ran the unit,
pulse, tx, step, word, dnl and reset benches on the planned schematic at the worst corner of each
case, with and without the drawn wire loads added in copies of the decks. The switch drop (0.073
to 0.075 V at ss_hot over four mismatch samples), the tail, the step, word changes at both decoder
delays, the full-scale spread (2.58% at ss_cold), reset and the run time of tx (212 to 229 s) were
found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - E1
     - The narrower switch lowers the unit's peak current, so I(f0) a unit falls from 0.871 to
       0.860 mA at tt, and output power from 13.03 to 12.92 dBm at tt and from 13.31 to
       13.17 dBm at ff_hot (schematic with wire loads). The plan compared only I(f0)/Idc.
     - Costs margin on the pending ``pout`` row
     - Kept, because efficiency rises at every corner. The budget now carries the power change
       (0.11 dB at tt and 0.15 dB at ff_hot on the extracted array, none at the slow corners).
     - ``tx`` at every corner (rows ``pout``, ``efficiency``)
   * - E2
     - The budget table took the saving of the 34 um probe (about 17.5% of the chain power)
       instead of the planned 36 um (13 to 14%), so it stated 0.7 to 1.0 points of efficiency
       where tx with wire loads gives 0.56 to 0.61.
     - Low
     - The table is restated from tx on the redrawn array (0.7 to 0.9 points).
     - ``tx`` at every corner (``pvdd_mw``, ``eff_pct``)
   * - E3
     - The netlist still gave the switch as 0.08 V at 2.54 mA at ss_hot, against 0.073 V at
       1.59 mA from the unit bench.
     - Low
     - Comment corrected.
     - ``unit`` at ss_hot (row ``switch_drop``)

Review of the driver scale
--------------------------

The drivers' gate path scaled from 0.82 to 0.94 (weight + 0.25) (``doc/output_stage.rst``,
"Drive") was read by one fresh reader with only the specification and that
plan. It ran step at ss_cold and ff_hot, word at ss_hot and ff_hot at both decoder delays of the
row and between them, reset at ss_hot, vstep at ss_cold, tx at tt and ss_hot, unit and pulse at
ss_hot, and small decks of its own for the pulse net's input capacitance and for the enable's
arrival against the pulse. The step, reset, unit, tx and word rows held at the corners run. The
pulse net's edges slowed by 3 to 5 ps and its input capacitance rose from 0.45 to 0.51 pF, which
moved the latch timing by at most 3 ps. It did not check the DNL claim, which needs the mismatch
samples, nor tx at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - ``signoff sim signoff/gumra.toml word --corner ss_hot --at dec_delay=300p,315p`` gives 4
       runts at each delay (a cycle at code 0 at the step 7 to 8, cut binary-cell pulses at 8 to
       55), and ff_hot at 405 and 415 ps gives 4 as well. The row only runs 120 and 450 ps. The
       latch's x_b inverter is the same for every weight, so q of a weight-8 cell lags that of
       weight 1 by 70 to 90 ps at ss_hot, and an enable that lands in that window reaches the
       binary and thermometer cells in different cycles. The 0.82 drivers give the same runts.
     - Medium. The decoder's own clock-to-en time in the flow's timing is 0.54 to 0.71 ns at the
       slow Liberty corner and 0.23 to 0.30 ns at the fast one (a scratch query of the flow's
       routed results with report_checks to each en port, without the 5% derate), so neither
       window is reached at the corner where it lies.
     - No change to the latch. Two rows run the word bench at the decoder's own times, since G2
       taken from ngspice at the rows' corners (470 and 590 ps at ss_hot, 200 and 250 ps at
       ff_hot), outside both windows. A latch with equal enable-to-q delays was tried (G2).
     - rows ``word_runts_slow_decoder`` and ``word_runts_fast_decoder``
   * - F2
     - The comment above the scale still named 0.82, and ``signoff/pending`` still gave the vdd
       power of the 0.82 drivers (20.1 mW at ss_hot, 21.35 mW now).
     - Low
     - Comment and pending list restated.
     - ``tx`` at ss_hot (``pvdd_mw``)
   * - F3
     - The plan gave the ss_hot conduction spread as 14.5%, the reader's pulse run 14.70% (its run
       also took three mismatch samples into the worst).
     - Low
     - The plan's figures are restated from the whole sign-off run.
     - ``pulse`` at ss_hot (row ``conduction_match``)

Review of the closed output stage
---------------------------------

The design of commit ac4c136 was read by one fresh reader who had the specification and the
project and ran nothing, and scratch probes at code 63 tried a pulsed replica and a replica whose
switch gate sits below vdd. Each row names the run that now covers the case. Figures without a
run named are from the CI run of that commit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - The row dnl_model ran a reduced model without the rail-bounce and occupancy terms, while
       the agreement rows validate the full model (nominal carrier DNL 0.129 LSB full against
       0.080 reduced at ss_cold).
     - The locked row could pass only on the cut-down model
     - Every sample now runs the full fit: the cells' four transients (all on, cell 3 alone and
       the rail bounce at two phases) run in one ngspice run a sample, and the bench also prints
       the reduced model's figure (``dnl_reduced_lsb``). The row misses at ss_cold and stands in
       ``signoff/pending``.
     - ``model_dnl`` at every corner, 30 samples (row ``dnl_model``)
   * - G2
     - The weight-8 latch's q lagged the weight-1 latch's by 50 to 98 ps at ss_hot, and the word
       rows ran decoder delays taken from the flow at other temperatures.
     - A word change can cut a pulse at a real decoder delay
     - The rows now run the decoder's clk_w to en time simulated at their own corner with the
       kit's cells and routed loads, with the 5% derate. A latch with equal enable-to-q delay
       (x_b and q scaled as weight plus 3, a dummy on x) brought the spread to 8 ps but raised
       the model's nominal carrier DNL at ss_cold from 0.126 to 0.210 LSB, so it was not kept
       (``doc/failures/latch_timing.rst``).
     - rows ``word_runts``, ``word_runts_slow_decoder``, ``word_runts_fast_decoder``; ``make
       word_sweep`` (5 ps steps, record in ``doc/decoder.rst``)
   * - G3
     - A gate that peaked above 0.9 vdd for 0.8 of the median width counted as on, so a pulse cut
       by up to 20% was not a runt.
     - Misses a partial word change
     - Each cell counts its weight times its width at half vdd over its own steady width, and a
       cycle more than 0.5 LSB from both codes is a runt. The rows now also count the narrower
       first pulses after the 8 to 55 step and stand in ``signoff/pending``.
     - pytest cases with a cut pulse (``tests/test_measure.py``); ``word``
   * - G4
     - switch_drop was read with the gate held at vdd, above the 1.03 V that the driver reaches
       within the pulse at ss_hot.
     - Overstated the switch's margin
     - The unit bench first runs the pulse generator and the drivers, and holds the gate at the
       level they reach (``gate_level_v``). The row misses and stands in ``signoff/pending``.
     - ``unit`` at ss_hot (row ``switch_drop``)
   * - G5
     - The ripple post read only rfout, so a record without ripple on vcasc passed at the
       numerical floor.
     - The locked ripple row could not fail on a lost input
     - The post measures the 50 MHz ripple on the die's vcasc and refuses a record with less
       than half of the 50 mV applied.
     - pytest case with a flat vcasc; ``ripple``
   * - G6
     - The pulse bench held every drain at vcasc, so the conduction rows were read at a drain that
       never occurs.
     - Rows read in the wrong operating point
     - A reference array at code 63 drives the real match into 50 ohm, the measured cells' drains
       follow a copy of its drain, and an all-off array at the same drain removes the
       capacitive current (``doc/failures/pulse_bench_drain.rst``).
     - ``pulse`` (rows ``conduction_*``, ``unit_f0_ratio``)
   * - G7
     - The vdd power was labelled as including the decoder, whose logic runs in Icarus and draws
       nothing.
     - Mislabelled figure
     - The label says pulse generator, drivers, bias and the decoder's output buffers.
     - README and ``doc/datasheet.rst``
   * - G8
     - reset_off did not check that the array conducted before reset, and its figures were
       exempt from the guard against a negative value meeting a lone max.
     - The row could pass with no running phase
     - A row holds the running current before reset to a quarter of its lowest value, and the
       off current keeps its sign with the guard in force.
     - ``reset`` (rows ``reset_off``, ``reset_running``)
   * - G9
     - A mean-current loop from a pulsed replica left the array's DC current 1.28 times larger at
       ff_hot than at ss_hot and settled in 300 to 400 ns.
     - A lever that does not work
     - No loop. The DC replica's switch gate sits on a divider at about 0.78 vdd whose rsil leg
       lowers it when hot, and the array's DC current spreads 1.12 over the nine corners
       against 1.34 before. A load set by coils was tried three times and not kept
       (``doc/failures/load_set_by_coils.rst``).
     - ``tx`` (``array_idc_ma``) at every corner and ``make crossed``; ``match`` (row
       ``load_spread``)

Review of the compensated bias
------------------------------

The plan in ``doc/output_stage.rst`` (the replica's switch gate on a divider below vdd with an
rsil leg, the mirror at 5:18, the landed drain network) was read by one fresh reviewer who had
only the specification and the plan, with a scratch copy of the project that held the planned
netlists. It ran tx, step, dnl, ripple, vstep and unit at the slow corners, step at ff_hot_low
and ss_hot_bcs, and small decks of the bias alone, and reproduced the plan's figures. It did not
run the model, pulse, word or reset benches, nor tx at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - H1
     - ``signoff sim corners/crossed.toml step --corner ss_hot_bcs`` gives a drain minimum of
       0.4788 V after a 0 to 63 step, against 0.48 V (0.576 V before). The plan gave the crossings
       only as settled probes.
     - Major: a drain limit missed at a crossing
     - Not fixed. Less current at the hot slow corners (a smaller rsil share) would clear it at
       about 0.2 dB of output power there, which the pout row cannot spare. The crossing stands
       in ``signoff/pending`` (crossed_corners) and the plan now gives the step minima.
     - ``make crossed`` (step at ss_hot_bcs)
   * - H2
     - ``unit`` at ss_hot gives 0.0807 V across the switch with the gate at vdd (0.0728 V with the
       landed bias), and 0.097 V with the gate at the drivers' level (G4).
     - Blocking for the row
     - Not fixed: a 40 um switch with the drivers scaled with it lowered the output power to
       12.56 dBm at ss_hot (``doc/failures/efficiency_attempts.rst``, attempt 7). The row stands in
       ``signoff/pending``.
     - ``unit`` at ss_hot (row ``switch_drop``)
   * - H3
     - At ss the replica's current source is in triode, so vbn follows vdd (0.45 V/V at ss_hot
       against 0.005) with a pole near 1.2 MHz. After reset release vdd falls by 4 mV and the
       full-scale current drifts up by 1.1%, only 0.14% of it within 50 ns; vstep reads 0.096
       LSB/mV after two words and 0.075 after 13. The plan had stated 8 ns and no change at reset.
     - Major: the bench figures at ss sit up to 0.9% below the bias's steady state
     - The plan is corrected. A divider fed from a copy of iref would remove the supply term but
       also the compensation of the drive's spread with vdd; not built. Longer benches were not
       taken, since holding off about 300 ns would make tx about four times longer. Listed in
       ``signoff/pending`` (bias_settling).
     - the reviewer's scratch decks of the bias alone; ``vstep`` at ss_cold
