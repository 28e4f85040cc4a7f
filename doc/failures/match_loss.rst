Match and choke loss
====================

The project's row holds the match and choke to 1.2 dB at every corner. With Q = 10 coils every
coil that carries RF current loses a fixed share of it: the choke's parallel resistance Q wL
sits across the drain, and the series coil's resistance wL / Q sits in the load path. The
figures are from the ``match`` bench at each corner.

.. list-table::
   :header-rows: 1

   * - Network
     - Drain capacitance
     - Loss (dB)
   * - first build, 5.7 pF MIM at the drain, 0.74 nH choke
     - 10 pF, schematic
     - 1.58 to 1.66
   * - 2f0 trap, no MIM at the drain, 19 ohm load
     - 3.8 pF, schematic
     - 1.31 to 1.35
   * - 2f0 trap and 1 pF at the drain, 15.5 ohm load
     - 4.8 pF, schematic
     - 1.53 to 1.56
   * - 2f0 trap on the first drawn array, 16 ohm load
     - 5.7 pF, extracted
     - 1.67 to 1.79
   * - 2f0 trap on the redrawn array, 17 ohm load, 300 pF vcasc bypass
     - 4.7 pF, extracted
     - 1.25 to 1.29

A harmonic sum of the same network with an ideal vcasc and no snubber gives 1.20 to 1.24 dB, so
the row has no margin with Q = 10 coils at this drain capacitance and load. It stays in
``signoff/pending`` with its worst figure.
