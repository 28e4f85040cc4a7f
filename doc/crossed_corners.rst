Crossed corners
===============

The locked corners pair slow transistors with low supplies and fast transistors with high
supplies. ``make crossed`` runs the stepped transient, the model bench and each block's shortest
bench on the extracted array at five crossings that the specification's ranges allow
(``corners/crossed.toml``), outside CI. The run below is of commit 88fa987 and took 12.8 minutes on
8 cores (89 CPU-minutes).

.. list-table:: Stepped transient and model (tx, model)
   :header-rows: 1

   * - Corner
     - Process, vdd / vcasc, temperature, passives
     - Output power (dBm)
     - Efficiency (%)
     - Drain min / peak (V)
     - AM-PM (deg)
     - Model power / phase error (dB / deg)
   * - ss_cold_high
     - ss, 1.32 / 1.98 V, -20 C, wcs
     - 13.44
     - 18.9
     - 0.897 / 2.90
     - 2.51
     - 0.31 / 1.73
   * - ff_hot_low
     - ff, 1.08 / 1.62 V, 85 C, bcs
     - 12.87
     - 23.3
     - 0.556 / 2.57
     - 4.60
     - 0.50 / 2.10
   * - ff_cold
     - ff, 1.32 / 1.98 V, -20 C, bcs
     - 13.93
     - 21.7
     - 0.783 / 3.04
     - 1.79
     - 0.40 / 2.39
   * - ss_hot_bcs
     - ss, 1.08 / 1.62 V, 85 C, bcs
     - 11.76
     - 20.3
     - 0.632 / 2.46
     - 7.82
     - 0.43 / 0.97
   * - ff_hot_wcs
     - ff, 1.32 / 1.98 V, 85 C, wcs
     - 13.51
     - 18.9
     - 0.888 / 2.93
     - 2.46
     - 0.29 / 2.38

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
     - 32.8 to 34.3
     - 1.39
     - 0.19
     - 0.648 / 2.97
     - 0.027
     - 0.045
     - 1.268
   * - ff_hot_low
     - 27.9 to 32.6
     - 1.41
     - 0.27
     - 0.506 / 2.60
     - 0.039
     - 0.062
     - 1.285
   * - ff_cold
     - 28.3 to 31.3
     - 1.46
     - 0.30
     - 0.682 / 3.08
     - 0.024
     - 0.037
     - 1.285
   * - ss_hot_bcs
     - 24.3 to 29.1
     - 1.39
     - 0.17
     - 0.576 / 2.49
     - 0.049
     - 0.069
     - 1.285
   * - ff_hot_wcs
     - 30.1 to 32.1
     - 1.39
     - 0.18
     - 0.663 / 3.01
     - 0.036
     - 0.049
     - 1.268

Every block works at every crossing, and the drain limits, AM-PM, settling, switch drop, reset
current, Z(3f0) (9.5 to 10.3 ohm) and the DNL without mismatch hold everywhere. Output power,
efficiency, conduction, the unit's I(f0)/Idc and the match loss miss as they do at the locked
corners. One row misses only at a crossing: the model's power agreement at ff_hot_low, 0.503 dB
against 0.5 dB. It stands in ``signoff/pending``.

ff_hot_low binds the load. It carries the fast transistors' current into the bcs load from the
lowest cascode supply, and its drain minimum is 0.556 V settled and 0.506 V after a 0 to 63 step,
the lowest of all nine corners (``doc/failures/load_at_limits.rst``). ss_hot_bcs shows what a
higher load is worth at the slow transistors. With the bcs load its output power is 11.76 dBm and
its efficiency 20.3%, against 10.94 dBm and 17.3% at ss_hot.

The reset bench failed its operating point at ss_cold_high in the run of commit ab644bd, with the
drivers at 0.82 (weight + 0.25), and ran at every crossing in this one. The cause was not found.
