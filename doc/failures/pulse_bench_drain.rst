Pulse testbench drain in the match
==================================

The pulse testbench held every measured drain at vcasc with an ideal source, so the conduction
and I(f0)/Idc rows were read at a drain that never occurs in operation. The measured drains now
follow the drain of a reference array at code 63 that drives the real ``gumra_match`` into
50 ohm. The reference gates copy g0 to g9 through voltage-controlled sources, so each driver still
loads one cell and the pulse net keeps its own ten drivers. Feeding the reference from its own ten
drivers on the same pulse net would have doubled the net's load.

In the first run with the copied drain, the current of each measured array was dominated by its
drain capacitance (about 4.7 pF for the whole array) swinging with the drain. At tt (extracted
array) the weight-8 cell read 58% conduction and an I(f0)/Idc of 11.9. An array with every cell
off now sits at the same drain, and its current is taken from each measured current. What remains
is the cell's channel current, including the charge that the cascode source draws from the rising
drain after the switch opens. The reference drain has a fundamental of 1.018 V and a minimum of
0.730 V at tt (0.726 V and 0.776 V at ss_hot), against 1.016 V and 0.734 V (0.727 V and 0.779 V)
in the ``tx`` figures of the CI run of commit 4906dfd.

The figures from ``signoff sim signoff/gumra.toml pulse --corner CORNER --samples 0`` (extracted
array) are:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, drain at vcasc
     - tt, drain in the match
     - ss_hot, drain at vcasc
     - ss_hot, drain in the match
   * - Conduction, lowest to highest weight (%)
     - 31.59 to 34.95
     - 35.05 to 35.67
     - 24.24 to 28.01
     - 28.80 to 30.45
   * - Conduction spread (%)
     - 10.31
     - 1.75
     - 14.70
     - 5.53
   * - Unit I(f0)/Idc, worst weight
     - 1.394
     - 1.280
     - 1.387
     - 1.285
   * - Pulse net width at half vdd (%)
     - 31.12
     - 32.77
     - 32.46
     - 34.21

The tail after the switch opens lasts longer while the drain rises, so every weight conducts
longer and its fundamental ratio falls by about 0.1. The chain's vdd and the pulse net, both read
against ground, now move by up to 90 mV at the carrier against 20 mV before (tt), which also
widens the net's measured width. The bench takes 95.6 s of CPU at tt and 88.6 s at ss_hot against
68.6 s and 59.3 s before. These runs used the drivers of commit ac4c136.
