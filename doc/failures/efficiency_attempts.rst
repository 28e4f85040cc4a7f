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

Once the drawn array replaced the schematic, the drain carried about 2.0 pF of wiring and the
switch gates about 2.0 pF more than the estimate. The 1 pF MIM was removed and the choke and
L-match retuned (0.96 nH choke, 2.4 nH series coil, 1.85 pF shunt), which raised match and choke
loss to 1.67 to 1.79 dB. At ss_hot the drivers no longer lifted the cell-9 gate above 0.82 V, so
the array delivered 8.1 dBm (11.4%). tt gave 15.21 dBm and 28.4% with 33.9 mW on vdd, and ff_hot
15.98 dBm and 27.7% with 43.5 mW on vdd and a 3.42 V peak.
