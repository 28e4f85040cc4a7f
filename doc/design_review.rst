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
     - ``pulse`` bench (row ``conduction_match``); the ``model_dnl`` row is still to come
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
     - Still to come: a make target sweeping iref at ss_cold and ff_hot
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
     - Still to come with the drawn core (``signoff/pending``)
