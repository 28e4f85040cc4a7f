Load at the drain limits
========================

The load was to be raised until the settled drain minimum at the slowest corner sat near 0.61 V
and the peak at ff_hot near 3.18 V, with the 2f0 trap centred on cap wcs and the match and choke
loss brought towards 1.0 dB. It was not changed. The drain minimum is bound by fast transistors at
the lowest cascode supply, not by the slow corners, and the trap networks that lower the loss
spend the slow corners' spare headroom on the second harmonic.

Fast transistors at the lowest supply
-------------------------------------

The crossing ff_hot_low (ff, vdd 1.08 V, vcasc 1.62 V, 85 C, bcs passives) carries the fast
corner's current into the bcs load, which is the highest of the MIM corners, from the lowest
cascode supply. With the landed network its settled drain minimum at code 63 is 0.556 V (``tx``)
and its minimum after a 0 to 63 step is 0.507 V (``step``), against the 0.48 V of the headroom
rows. With the drivers scaled to 0.94 (weight + 0.25), ``make crossed`` on commit 88fa987 gives
0.556 V and 0.506 V. A higher load moves that corner below the rows first, so the load has no room
to rise while the array's fundamental at ff_hot is 1.30 times that at ss_hot.

Trap and match variants
-----------------------

Each variant keeps the landed load at f0 (17.96 ohm at typ, 16.3 ohm at wcs, 19.57 ohm at bcs)
and changes the trap coil, the trap MIM, the choke, the series coil and the shunt MIM. The values
were found with the ``match`` deck's AC sweep, and the transients ran with ``signoff sim`` on a
scratch copy of commit ab644bd with only ``netlist/gumra_match.spice`` changed (extracted array).
The copies and their run folders are not committed.

.. list-table::
   :header-rows: 1

   * - Network
     - Match loss, AC (dB)
     - Z(2f0) typ / wcs / bcs (ohm)
     - ss_hot pout, efficiency, drain min
     - ff_hot pout, efficiency, drain min, peak
     - ff_hot_low drain min, tx / step (V)
   * - landed: 1.5 nH trap centred on typ
     - 1.267 to 1.285
     - 1.9 / 5.0 / 3.8
     - 10.78 dBm, 17.1%, 0.787 V
     - 13.87 dBm, 21.2%, 0.797 V, 3.02 V
     - 0.556 / 0.507
   * - A: 2.4 nH trap centred on wcs
     - 1.167 to 1.175
     - 5.3 / 2.9 / 8.2
     - 10.82 dBm, 17.3%, 0.767 V
     - 13.93 dBm, 21.5%, 0.710 V, 3.03 V
     - not run
   * - B: 3.2 nH trap centred on wcs
     - 1.139 to 1.148
     - 6.3 / 3.7 / 9.4
     - 10.86 dBm, 17.5%, 0.752 V
     - 13.94 dBm, 21.5%, 0.687 V, 3.04 V
     - 0.488 / not run
   * - C: 2.4 nH trap centred on bcs
     - 1.212 to 1.221
     - 8.3 / 20.8 / 2.9
     - 10.78 dBm, 17.4%, 0.516 V
     - 14.00 dBm, 21.9%, 0.796 V, 2.99 V
     - 0.552 / not run
   * - D: 2.4 nH trap centred on typ
     - 1.186 to 1.195
     - 2.9 / 7.6 / 5.6
     - 10.84 dBm, 17.5%, 0.730 V
     - 13.96 dBm, 21.7%, 0.748 V, 3.01 V
     - 0.525 / 0.491
   * - E: 3.2 nH trap centred on typ
     - 1.154 to 1.162
     - 3.7 / 10.8 / 6.7
     - 10.88 dBm, 17.6%, 0.660 V
     - 13.98 dBm, 21.7%, 0.725 V, 3.00 V
     - 0.512 / 0.487

The landed row is the CI run of commit 03fe509 and, for ff_hot_low, ``signoff sim
corners/crossed.toml tx step --corner ff_hot_low`` on commit ab644bd. The drain's fundamental did
not move in any variant (0.709 to 0.713 V at ss_hot, 1.125 to 1.142 V at ff_hot), so output power
changed only with the loss, by 0.04 to 0.13 dB.

A larger trap coil with a smaller MIM adds less capacitance at f0, so the choke carries less
circulating current and the loss falls below the 1.2 dB row. The trap's reactance then moves
faster with the MIM corner, and Z(2f0) rises at the corners away from its centre. Centring it on
wcs (A, B) lowered the drain minimum at ff_hot by 0.09 to 0.11 V and at ff_hot_low to 0.488 V.
Centring it on bcs (C) left ff unchanged but took the ss_hot minimum to 0.516 V and AM-PM at ss_hot
from 6.1 to 9.7 degrees. Centred on typ (D) it meets the loss row by 0.005 dB, and the step bench
at ss_cold fell from 0.629 to 0.529 V and at ff_hot_low to 0.491 V. E leaves ff_hot_low 7 mV above
the row after a step. None of the variants moves the slow corners' fundamental, which is what
output power and efficiency there need, so the landed network stays and ``match_loss`` stays in
``signoff/pending``.

Current over corners
--------------------

At code 63 the array's fundamental in phase with the drain (``tx.array_i1_ma``) is 58.3 mA at
ff_hot and 44.9 mA at ss_hot, 1.30 times larger (1.31 to 1.33 with the drivers at 0.82). Its ratio
to the array's DC current (``tx.array_f0_ratio``) is 1.46 and 1.45, so the spread is in the DC
current: the unit's peak current is set by the bias, and the cells conduct 24 to 28% of the period
at ss_hot against 29 to 32% at ff_hot (``pulse``). The figures are from the CI run of commit
4906dfd. The crossing ss_hot_bcs shows what the unused swing is worth: the slow transistors into
the bcs load give 11.76 dBm and 20.3% with a drain minimum of 0.632 V (``doc/crossed_corners.rst``). A load that uses the swing at both ends needs the spread at 1.18 or less. Only a loop
that sets the mean unit current, or the conduction, narrows it. The conduction loop of
``conduction_attempts.rst`` was reviewed and not built, and a mean-current loop needs a sense that
runs ahead of the rst_n gate, an integrator preset in reset and a plant faster than the 72 ns of
the 150 pF vbn decoupling, with the benches' reset extended to cover its settling. Neither was
built, so the spread stays and the reason is this page.
