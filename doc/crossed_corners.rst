Crossed corners
===============

The locked corners pair slow transistors with low supplies and fast transistors with high
supplies. ``make crossed`` runs each block's shortest bench on the extracted array at five
crossings that the specification's ranges allow (``corners/crossed.toml``), outside CI. The run
below took 10.6 minutes on 8 cores (37 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, vdd / vcasc, temperature, passives
     - Conduction (%)
     - Step settling (LSB)
     - Step drain min / peak (V)
     - Match loss (dB)
   * - ss_cold_high
     - ss, 1.32 / 1.98 V, -20 C, wcs
     - 32.3 to 35.8
     - 0.11
     - 0.688 / 2.97
     - 1.268
   * - ff_hot_low
     - ff, 1.08 / 1.62 V, 85 C, bcs
     - 28.1 to 32.9
     - 0.10
     - 0.497 / 2.60
     - 1.285
   * - ff_cold
     - ff, 1.32 / 1.98 V, -20 C, bcs
     - 26.1 to 31.0
     - 0.42
     - 0.674 / 3.09
     - 1.285
   * - ss_hot_bcs
     - ss, 1.08 / 1.62 V, 85 C, bcs
     - 23.0 to 28.0
     - 3.05
     - 0.615 / 2.49
     - 1.285
   * - ff_hot_wcs
     - ff, 1.32 / 1.98 V, 85 C, wcs
     - 28.7 to 32.5
     - 0.14
     - 0.693 / 3.02
     - 1.268

Every block works at every crossing. Switch drop (0.030 to 0.055 V), reset current (0.026 to
0.052 mA), Z(3f0) (9.4 to 10.3 ohm) and the step's drain limits hold everywhere, the closest being
the drain minimum of 0.497 V at ff_hot_low and the peak of 3.09 V at ff_cold. The rows that miss
are the ones that already miss at the locked corners (conduction, the unit's I(f0)/Idc, step
settling at the slow transistors, match loss), so no new row was added. The DNL row without
mismatch reads 0.0 LSB, because every unit of a cell shares one device and the mismatch runs stay
at the locked corners.

After the bleeders were added to the drivers (``doc/failures/supply_ringing.rst``), the step bench
alone was run again at the five crossings with the bleeder off in reset by an nmos in series and
four words of code 0 before the step (the built bleeder is switched by a nor with rst_n instead) with ``signoff sim corners/crossed.toml step --corner C``. Settling
error, drain minimum and peak:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step settling (LSB)
     - Step drain min / peak (V)
   * - ss_cold_high
     - 0.19
     - 0.662 / 2.97
   * - ff_hot_low
     - 0.26
     - 0.493 / 2.60
   * - ff_cold
     - 0.31
     - 0.663 / 3.09
   * - ss_hot_bcs
     - 0.11
     - 0.583 / 2.47
   * - ff_hot_wcs
     - 0.19
     - 0.674 / 3.02

Step settling now holds at every crossing. The other benches were not run again.
