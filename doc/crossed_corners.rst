Crossed corners
===============

The locked corners pair slow transistors with low supplies and fast transistors with high
supplies. ``make crossed`` runs the stepped transient, the model bench and each block's shortest
bench on the extracted array at five crossings that the specification's ranges allow
(``corners/crossed.toml``), outside CI. The run below is of commit df7a4c3 (the compensated bias)
and took 11.6 minutes on 8 cores (82 CPU-minutes).

.. list-table:: Stepped transient and model (tx, model)
   :header-rows: 1

   * - Corner
     - Process, vdd / vcasc, temperature, passives
     - Array DC current (mA)
     - Output power (dBm)
     - Efficiency (%)
     - Drain min / peak (V)
     - AM-PM (deg)
     - Model power / phase error (dB / deg)
   * - ss_cold_high
     - ss, 1.32 / 1.98 V, -20 C, wcs
     - 40.1
     - 13.11
     - 17.9
     - 0.937 / 2.86
     - 2.46
     - 0.30 / 1.73
   * - ff_hot_low
     - ff, 1.08 / 1.62 V, 85 C, bcs
     - 36.0
     - 12.83
     - 23.1
     - 0.560 / 2.57
     - 4.53
     - 0.49 / 1.95
   * - ff_cold
     - ff, 1.32 / 1.98 V, -20 C, bcs
     - 36.3
     - 13.36
     - 19.7
     - 0.858 / 2.97
     - 1.72
     - 0.38 / 2.38
   * - ss_hot_bcs
     - ss, 1.08 / 1.62 V, 85 C, bcs
     - 36.4
     - 12.86
     - 23.8
     - 0.523 / 2.58
     - 9.41
     - 0.42 / 1.48
   * - ff_hot_wcs
     - ff, 1.32 / 1.98 V, 85 C, wcs
     - 38.9
     - 13.03
     - 17.5
     - 0.946 / 2.88
     - 2.35
     - 0.27 / 2.30

.. list-table:: Blocks (pulse, step, reset, unit, match)
   :header-rows: 1

   * - Corner
     - Conduction (%)
     - Unit I(f0)/Idc
     - Step settling (LSB)
     - Step drain min / peak (V)
     - Reset current (mA)
     - Switch drop (V)
     - Match loss (dB)
   * - ss_cold_high
     - 35.7 to 36.4
     - 1.30
     - 0.21
     - 0.684 / 2.94
     - 0.027
     - 0.040
     - 1.268
   * - ff_hot_low
     - 32.9 to 33.8
     - 1.25
     - 0.25
     - 0.511 / 2.60
     - 0.039
     - 0.060
     - 1.286
   * - ff_cold
     - 27.7 to 28.6
     - 1.34
     - 0.31
     - 0.755 / 3.01
     - 0.024
     - 0.033
     - 1.285
   * - ss_hot_bcs
     - 32.7 to 34.3
     - 1.23
     - 0.08
     - 0.479 / 2.59
     - 0.049
     - 0.089
     - 1.286
   * - ff_hot_wcs
     - 30.1 to 31.6
     - 1.32
     - 0.19
     - 0.713 / 2.96
     - 0.036
     - 0.045
     - 1.268

Every block works at every crossing, and AM-PM, the drain peak, the settling, the reset current,
Z(3f0) and the model's agreement (0.49 dB at ff_hot_low, under the 0.5 dB that it missed on the
previous bias) hold everywhere. Output power, efficiency, the conduction rows, the unit's
I(f0)/Idc, the match loss and the load spread miss as they do at the locked corners. Three
figures miss only at a crossing, and stand in ``signoff/pending``:

- output power at ff_hot_low (12.83 dBm) and ss_hot_bcs (12.86 dBm), above the locked slow corners'
  12.44 dBm;
- the drain minimum after a 0 to 63 step at ss_hot_bcs, 0.4788 V against 0.48 V, where the bcs
  load is 17% above the wcs load that the slow transistors see at the locked corners
  (``doc/design_review.rst``, H1);
- the switch drop at ss_hot_bcs, 0.089 V against 0.08 V, as at ss_hot.

With the compensated bias the array's DC current spreads 1.12 over the nine corners (35.7 mA at
ss_cold to 40.1 mA at ss_cold_high), against 1.34 on the previous bias, so the crossings now differ
from the locked corners mainly through the load: the bcs crossings take the larger swing
(ss_hot_bcs and ff_hot_low settle at 0.52 to 0.56 V against 0.63 V at ss_hot and ss_cold).
