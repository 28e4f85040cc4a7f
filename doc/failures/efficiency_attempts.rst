Efficiency, output power and AM-PM over corners
===============================================

The efficiency row (28% at every corner) missed by 7 to 10 points in the first build. Each attempt
below names what changed and the ``tx`` figures at code 63. Every run is ``signoff sim
signoff/gumra.toml tx --corner CORNER`` on the project as it stood, with one ngspice thread.

Attempt 1: switch in the middle and a 2f0 trap
----------------------------------------------

The switch was moved between the cascode and the current source, and gumra_match took a series
2f0 trap (1.5 nH coil, 0.1 nH lead, 0.99 pF), a 1.2 nH choke and an L-match for about 19 ohm at
the drain, with no MIM added at the drain. Schematic array without layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - Efficiency (%)
     - vdd / vcasc (mW)
     - Drain min / peak (V)
     - AM-PM (deg)
   * - tt
     - 15.67
     - 32.7
     - 27.1 / 85.6
     - 0.372 / 3.11
     - 12.0
   * - ss_hot
     - 13.74
     - 28.5
     - 20.0 / 63.0
     - 0.406 / 2.73
     - 17.0
   * - ff_hot
     - 15.87
     - 29.6
     - 34.6 / 95.7
     - 0.451 / 3.41
     - 8.6

Efficiency met the row at all three corners, but the swing crossed both drain limits and the
total power at tt was 112.7 mW against 110. Z(3f0) was 12 to 14 ohm, so the third harmonic
deepened the drain minimum by about 0.1 V against the peak.

Attempt 2: lower load and 1 pF at the drain
-------------------------------------------

A 1 pF cap_cmim at the drain, a 1.4 nH trap loop with 1.13 pF and a 15.5 ohm L-match brought
Z(3f0) to 8 to 10 ohm, and a 300 pF snubber through 2 ohm was placed beside the vcasc
decoupling. Schematic array without layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - Efficiency (%)
     - vdd / vcasc (mW)
     - Drain min / peak (V)
     - AM-PM (deg)
   * - tt
     - 15.45
     - 30.3
     - 26.7 / 89.2
     - 0.458 / 2.98
     - 10.4
   * - ss_hot
     - 12.87
     - 24.2
     - 19.5 / 60.6
     - 0.514 / 2.57
     - 13.6
   * - ff_hot
     - 15.73
     - 28.1
     - 34.1 / 98.7
     - 0.540 / 3.29
     - 7.2

The load that keeps ff_hot under 3.3 V leaves ss_hot short of 13 dBm, because the L-match's shunt
MIM moves the drain load from 15.0 ohm at wcs to 17.6 ohm at bcs and the pulse conducts 22% at
ss_hot against 27% at ff_hot. Match and choke lose 1.53 to 1.56 dB.

Two scratch runs at ss_hot located the AM-PM. With vbn and vcg from ideal sources AM-PM stayed at
14.1 degrees, and with the vss down-bonds shorted it fell to 6.2 degrees. A probe in the array's
drain lead showed that the drain network's impedance does not move with the code, while the phase
of the array current moves by 17 degrees from code 8 to 63 and the cell-3 gate by 6 ps. The load
current returns to the board through the 0.25 nH vss bonds and lifts the on-chip ground by about
70 mV at f0 in proportion to the code, which shifts the clock thresholds and the switch drive
against the carrier.

Extracted array with the attempt-2 network
------------------------------------------

This run checked attempt 2 on the drawn array and is not counted as an attempt.

Once the drawn array replaced the schematic, the drain carried about 2.0 pF of wiring and the
switch gates about 2.0 pF more than the estimate. The 1 pF MIM was removed and the choke and
L-match retuned (0.96 nH choke, 2.4 nH series coil, 1.85 pF shunt), which raised match and choke
loss to 1.67 to 1.79 dB. At ss_hot the drivers no longer lifted the cell-9 gate above 0.82 V, so
the array delivered 8.1 dBm (11.4%). tt gave 15.21 dBm and 28.4% with 33.9 mW on vdd, and ff_hot
15.98 dBm and 27.7% with 43.5 mW on vdd and a 3.42 V peak.

The array was then redrawn with 435 fF of drain wiring and 581 fF on the switch gates
(``doc/failures/array_wiring.rst``).

Attempt 3: extracted array, current and load set by the rows that were already met
----------------------------------------------------------------------------------

On the redrawn array the trap loop became 1.6 nH with 0.99 pF, the choke 1.1 nH, and the
L-match was set near 17 ohm at tt. The vcasc bypass was raised to 300 pF so that only 13% of the
choke's RF current reaches the snubber, which brought match and choke loss to 1.25 to 1.29 dB.
With the first build's 2.54 mA a unit the total supply power at tt was 119.7 mW and the drain
crossed both of its limits (0.46 V at tt, 3.32 V at ff_hot), and those rows held before, so the
unit current was lowered to 2.1 mA (a 5:13 mirror into the replica). Extracted array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - Efficiency (%)
     - vdd / vcasc (mW)
     - Drain min / peak (V)
     - AM-PM (deg)
   * - tt
     - 14.58
     - 26.9
     - 28.7 / 78.3
     - 0.570 / 2.91
     - 6.5
   * - ss_hot
     - 11.10
     - 18.5
     - 20.3 / 49.5
     - 0.688 / 2.45
     - 9.7
   * - ff_hot
     - 15.12
     - 25.9
     - 36.8 / 88.8
     - 0.579 / 3.19
     - 5.6

Total power, headroom and the drain peak hold again, and AM-PM meets its row at these corners,
but efficiency and pout at ss_hot fall short, and the word bench then counted 17 cut pulses at
ss_hot (``word_step_droop.rst``). The pulse bench on the extracted array shows why: the
cell current conducts 26% of the period at tt and ff_hot but only 18.6 to 19.2% at ss_hot, where
the drivers no longer lift the larger drawn gate load fast enough, and I(f0)/Idc of the unit falls
to 1.43 to 1.49. The drain then swings 0.69 V short of the headroom row at ss_hot while tt sets
the power and ff_hot the peak.

Set that landed
---------------

Keeping every word change whole at ss_hot took a stronger switch-gate pull-up, which widened the
conduction at tt to 31%, so the unit current fell to 1.6 mA to hold the total power at tt. The
whole sign-off run on the extracted array (``signoff run signoff/gumra.toml``) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - Efficiency (%)
     - vdd / vcasc (mW)
     - Drain min / peak (V)
     - AM-PM (deg)
   * - tt
     - 13.52
     - 21.5
     - 31.6 / 73.3
     - 0.737 / 2.75
     - 5.0
   * - ss_cold
     - 11.34
     - 18.2
     - 22.9 / 52.0
     - 0.741 / 2.42
     - 10.5
   * - ss_hot
     - 10.84
     - 16.6
     - 22.5 / 50.5
     - 0.785 / 2.38
     - 8.8
   * - ff_hot
     - 14.06
     - 20.9
     - 41.4 / 80.8
     - 0.763 / 3.03
     - 3.1

Attempt 4: the unit and its drive
---------------------------------

The unit's fundamental was worked on a one-unit probe first (``unit_probe.rst``). A clamp on the
cascode source, a coupling capacitor from the driver and faster driver edges all reached 1.52 to
1.54 at ss_hot at best, against 1.6, and narrowed the slow-corner conduction. With the 4 um clamp
``tx`` on the probe array fell from 20.2 to 19.7% at tt and from 17.5 to 15.6% at ss_hot, so none
of these was built. What was built is the drive energy: the switch narrowed from 44 to 36 um a
unit by its own overdrive (0.073 V at ss_hot against the 0.08 V row), the replica switch from 11
to 9 um, and the drivers' gate path scaled by 0.82. CI run of commit 03fe509 (``.ci/run`` on a
clean clone, extracted array):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - Efficiency (%)
     - vdd / vcasc (mW)
     - Drain min / peak (V)
     - AM-PM (deg)
   * - tt
     - 13.36
     - 21.9
     - 27.9 / 71.3
     - 0.739 / 2.74
     - 3.1
   * - ss_cold
     - 11.29
     - 18.8
     - 20.5 / 51.2
     - 0.739 / 2.42
     - 7.1
   * - ss_hot
     - 10.78
     - 17.1
     - 20.1 / 49.6
     - 0.787 / 2.38
     - 6.1
   * - ff_hot
     - 13.87
     - 21.2
     - 36.2 / 78.7
     - 0.797 / 3.02
     - 2.2

vdd power fell by 13 to 14% and efficiency rose by 0.7 to 0.9 points at every corner. The
narrower switch lowers the unit's peak current a little, so output power fell by 0.11 dB at tt and
0.15 dB at ff_hot, and rose by 0.02 to 0.03 dB at the slow corners. Efficiency stays out of
reach with this unit, because 28% at ss needs a unit I(f0)/Idc near 1.6 and the drawn array gives
1.38 to 1.45.

Attempt 5: the load at the drain limits
---------------------------------------

Five trap and match networks with the same load at f0 were run against the landed one
(``load_at_limits.rst``). The drain's fundamental stayed at 0.709 to 0.713 V at ss_hot in every
one, so output power moved only with the match loss, by 0.04 to 0.13 dB, and efficiency by 0.2 to
0.7 points. Every network with a lower loss took 0.09 to 0.27 V off the drain minimum at ss_hot,
ff_hot or after a step, and the crossing ff_hot_low (fast transistors, 1.62 V cascode supply, bcs
load) already sits at 0.556 V settled and 0.507 V after a step. The load was not raised and the
network was not changed.

Attempt 6: the drivers scaled up for the slow corners
-----------------------------------------------------

The drivers' gate path went from 0.82 to 0.94 (weight + 0.25) (``doc/output_stage.rst``,
"Drive"), because the slow-corner gates peak below vdd and the cells conduct
only near the top of the swing. ``signoff sim signoff/gumra.toml tx`` at each corner on a scratch
copy with the change (extracted array; the copy held 1.15 times 0.82, and the whole sign-off run of
the built 0.94 agrees within 0.01 dB and 0.02 points):

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - Efficiency (%)
     - vdd / vcasc (mW)
     - Drain min / peak (V)
     - AM-PM (deg)
   * - tt
     - 13.41
     - 21.6
     - 29.6 / 71.7
     - 0.734 / 2.75
     - 3.2
   * - ss_cold
     - 11.45
     - 18.9
     - 21.7 / 52.1
     - 0.729 / 2.43
     - 7.3
   * - ss_hot
     - 10.94
     - 17.3
     - 21.4 / 50.4
     - 0.779 / 2.38
     - 6.3
   * - ff_hot
     - 13.89
     - 20.9
     - 38.5 / 78.7
     - 0.800 / 3.02
     - 2.3

Output power rose by 0.16 dB at the slow corners and efficiency by 0.15 to 0.2 points there. It
fell by 0.2 points at tt and 0.3 points at ff_hot, where the extra drive energy buys no conduction.

Budget factors
--------------

Efficiency is the product of the drain efficiency, the match's share of the drain's fundamental
power, and the vcasc share of the supply power. The drain efficiency is half of V1/vcasc times the
array's I(f0)/Idc times the power factor. ``tx`` prints each factor at code 63, with I(f0) the part
of the array's drain current in phase with the drain. The figures below are from the runs of
attempt 6.

.. list-table::
   :header-rows: 1

   * - Factor
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Needed for 28% at ss_hot
   * - array I(f0)/Idc (``array_f0_ratio``)
     - 1.44
     - 1.49
     - 1.45
     - 1.46
     - 1.9 or more
   * - V1/vcasc (``v1_over_vcasc``)
     - 0.565
     - 0.476
     - 0.449
     - 0.573
     - 0.55, the most that the drain minimum allows
   * - drain efficiency (``drain_eff_pct``, %)
     - 40.6
     - 35.3
     - 32.4
     - 42.0
     - 53
   * - match and choke loss in the transient (``match_tx_loss_db``, dB)
     - 1.24
     - 1.19
     - 1.19
     - 1.30
     - 1.2
   * - vdd share of the supply power (``vdd_share_pct``, %)
     - 29.2
     - 29.5
     - 29.8
     - 32.8
     - 30
   * - efficiency (%)
     - 21.6
     - 18.9
     - 17.3
     - 20.9
     - 28

At ss_hot, with the drain swing at its limit, the loss at 1.2 dB and the vdd share at 30%, 28%
needs a drain efficiency of 53% and so an array I(f0)/Idc of about 1.9. The array gives 1.45. The
swing is the second short factor: V1/vcasc is 0.45 at ss_hot against 0.57 at ff_hot, because the
array's fundamental is 1.30 times larger at ff_hot and one load must keep ff_hot_low inside the
drain limits. ``make iref`` shows what the swing is worth at the slow corners: at ss_cold with
110 uA, efficiency is 21.2% and output power 12.22 dBm, with the drain minimum at 0.651 V and
0.562 V after a step.

Analysis
--------

The first three attempts show that the drain network is no longer the limit: an ideal-pulse harmonic sum
over the trap network bounds the worst corner at 32.7%, and attempt 1 reached 28.5 to 32.7% on the
schematic when the swing was allowed past its limits. The limit is the spread of the pulse path
over corners. One load and one current must serve ss_hot, where the cells conduct 19 to 23% on
the extracted array, and tt and ff_hot, where they conduct 26 to 31% and the same load drives the
drain to its limits and the total power to 110 mW. Meeting efficiency and pout together needs conduction within
24 to 26% at every corner, which the sizing of the present open-loop pulse path has not reached
(``doc/failures/pulse_slow_corners.rst``, ``doc/failures/pulse_corner_trim.rst``), and about 30%
less switch-gate energy, which the switch-drop row (0.08 V at ss_hot) forbids with the switch
between the cascode and the current source. A conduction loop that servoes the pulse width was
planned and reviewed, and was not built, because its sense did not follow the width at half height
and it would not settle within the benches' first words (``conduction_attempts.rst``). Efficiency
and pout stay in ``signoff/pending`` with these figures.

A high-pass L-match (series MIM, shunt coil) was also computed. It holds the drain load within
0.1 ohm over the MIM corners, against 14.3 to 17.8 ohm for the low-pass L-match, and loses about
1.15 dB, but passes the third harmonic at about -17 dBc against -30 dBc, so it was not built.

Attempts 4 to 6 kept the unit of the second pass and worked on its drive energy, on the load and
on the slow-corner drive. Together they moved the worst corner from 16.3 to 17.3% and from 10.76
to 10.94 dBm (ss_hot, extracted array). The factor that is short is the array's I(f0)/Idc, 1.45
at ss_hot against about 1.9, and after it the swing at the slow corners, which one load cannot
raise while the array's fundamental spreads by 1.30 from ss_hot to ff_hot. Both rows stay in
``signoff/pending`` with these figures.

Attempt 7: a bias that holds the array's current over corners
--------------------------------------------------------------

The bias replica's switch gate was moved from vdd to a divider at about 0.78 vdd with an rsil leg
that lowers it when hot, and the pmos mirror was rescaled (``doc/output_stage.rst``). The
figures are from ``signoff sim`` of ``tx`` and ``step`` on scratch copies of the project with the
change (extracted array), before the change was built.

.. list-table::
   :header-rows: 1

   * - Mirror
     - tt pout / eff
     - ss_cold pout / eff
     - ss_hot pout / eff
     - ff_hot pout / eff
     - step settling ss_cold / ss_hot (LSB)
   * - landed 5:20, gate at vdd
     - 13.41 / 21.6
     - 11.45 / 18.9
     - 10.94 / 17.3
     - 13.89 / 20.9
     - 0.07 / 0.10
   * - 5:19
     - 13.65 / 22.4
     - 13.00 / 23.8
     - 12.96 / 23.4
     - 13.78 / 20.5
     - 0.50 / 0.61
   * - 5:18
     - 13.22 / 21.0
     - 12.44 / 21.9
     - 12.44 / 21.6
     - 13.39 / 19.3
     - 0.32 / 0.47

At 5:19 the slow corners reach 13.0 dBm with the settled drain minimum at 0.57 V and 0.50 V
after a step, but the carrier of the first word after a 0 to 63 step falls 0.6 LSB short at
ss_hot, against the 0.5 LSB of step_settle. The error grows with the current (0.32 LSB at 5:17,
0.47 at 5:18, 0.61 at 5:19) and follows the switch gates' peak as vdd rings after the step.
Holding vbn and vcg with ideal sources left it at 0.60 LSB, so the bias is not its cause. A
vcg 50 mV lower gave 12.75 dBm with 0.55 LSB and 50 mV higher 13.07 dBm with 0.64 LSB at ss_hot,
a 40 um switch with the drivers scaled with it 12.56 dBm with 0.66 LSB, and twice the vcasc
decoupling 1.14 LSB. The mirror is therefore 5:18. The worst-corner efficiency moves from 17.3%
(ss_hot) to 19.3% (ff_hot), and output power at the slow corners from 10.94 to 12.44 dBm, 0.56 dB
short. What is short at the slow corners is the settling of the first word after a full-scale
step, which caps the current there, and at ff_hot the vdd share of the supply power (34%).
