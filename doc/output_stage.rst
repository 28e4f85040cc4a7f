Output stage after the first build
==================================

The first whole circuit (schematic) reached 17.4 to 20.7% efficiency against the 28% row. Its
drain current kept flowing for about 200 ps after the switch gates fell, the drain network held
10 pF at the drain to keep the second harmonic low, and the drain swing left 0.16 V of headroom
unused. This page gives the changed output stage. The blocks, pins and the rest of the plan stay
as they were.

Unit stack
----------

Each unit stacks an sg13_hv cascode, an sg13_lv switch and an sg13_lv current source, in that
order from the drain. The switch was below the current source. When it opened, the current-source
source node rose from about 0.05 V to 0.45 V, and that charge and the charge of the cascode source
were drawn from the drain while the drain was rising. With the switch in the middle, the
current-source drain falls to vss when the unit is off, so only the cascode source node charges
from the drain, and vbn no longer sees the current source's gate charge.

.. list-table::
   :header-rows: 1

   * - Device
     - Size a unit
     - Gate
   * - cascode, sg13_hv_nmos
     - 120 um / 0.45 um, 12 fingers
     - vcg
   * - switch, sg13_lv_nmos
     - 44 um / 0.13 um, 8 fingers
     - g<k> from the cell's driver
   * - current source, sg13_lv_nmos
     - 96 um / 0.18 um, 16 fingers
     - vbn

The switch sees vdd less the current-source drop (0.11 to 0.20 V), so it is 44 um wide instead of
32 um to keep the drop at 0.08 V or less at ss_hot. The bias replica is a quarter of a unit in
the same order, with its switch held on. A 5:20 pmos mirror feeds it 400 uA from the 100 uA iref,
so a unit carries 1.6 mA. Its cascode is 40 um in four fingers (a third of a unit), because the
lower current density offsets the threshold drop that the array cascode sees at its higher drain
voltage.

Scratch transients of the pulse bench (one weight-8 cell, drain held at vcasc, schematic) gave
the unit current's I(f0)/Idc as 1.47 before and 1.60 after at tt, ss_hot and ff_hot, with the
charge flowing while the gate is low falling from 29 to 35% of the total to 17 to 22%. vbn moved
by 2 to 6 mV at the carrier instead of 16 to 19 mV.

Drain network
-------------

A series trap from the drain to vss resonates at 2f0: a Q = 10 coil of 1.3 nH, 0.1 nH of lead
and return in the loop, and a 1.13 pF cap_cmim. At f0 the trap is capacitive (4/3 of its MIM),
and the choke resonates the array's drain capacitance (about 5.6 pF with the drawn wiring)
together with it, so no MIM is added at the drain. An L-match of a series coil and a shunt cap_cmim takes the
50 ohm load down to about 18 to 20 ohm at the drain, with a 60 pF DC block. Coils are L in series
with 2 pi 2.0 GHz L / 10. The unit current is 1.6 mA, below the first build's 2.54 mA, because
the total supply power at tt must stay under 110 mW once the drivers are sized for the drawn gate
load.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - choke from vcasc
     - about 1.0 nH
   * - trap coil, lead, MIM
     - 1.3 nH, 0.1 nH, 1.13 pF
   * - series coil
     - about 2.4 nH
   * - shunt cap_cmim at rfout
     - about 1.85 pF
   * - DC block
     - 60 pF

Targets at the drain: load 18 to 20 ohm with a small inductive part at f0, Z(2f0) under 4 ohm and
Z(3f0) at 15 ohm or less at every cap corner, drain minimum in the conduction window at least
0.48 V at ss, drain peak under 3.3 V at ff_hot with about 0.1 V left for the overshoot after a
full-scale word step. An ideal-pulse harmonic sum over this network (Q = 10, MIM at its corners,
the landed switch-gate energy) bounds the worst-corner efficiency at 32.7% with 8% edges. Match
and choke loss is 1.45 to 1.55 dB at 18 to 20 ohm, because the choke's parallel resistance at
Q = 10 (about 130 ohm against 5.5 pF) and the series coil's resistance both take a share.

Supplies
--------

The 101 pF vcasc decoupling at the choke's cold end stays undamped, because the choke's RF
current returns through it. Beside it, a 300 pF cap_cmim in series with 2 ohm of rppd damps the
1 nH bond wire, so that a full-scale word step settles within a word instead of ringing at
450 MHz for 20 ns. No resistor is placed in series with the vdd decoupling, which must hold the
drivers' supply through every gate edge.

At the slow corners the switch gates do not reach vdd within the pulse, so the carrier follows vdd
at about 0.37 LSB a millivolt (``step`` at ss_cold, extracted array). Each driver therefore carries a bleeder, an rppd of about 1.9 kohm
a unit from vdd in series with an nmos, which conducts while the cell's latched enable is low and
rst_n is high, so that the vdd current hardly changes when the word steps. A damper of 7.8 pF a
unit through about 100 ohm sits beside the plain decoupling. The bleeders are off at code 63 and in
reset. At code 0 at tt they draw about 36 mA, an estimate scaled from a DC run of one unit with
the earlier 8 um resistor (32.9 mA for all 63 units, schematic devices). Their turn-on at reset
release rings vdd for about 10 ns, so the first word change should come at least that long after
reset release
(``doc/failures/supply_ringing.rst``).

Pulse path
----------

The pulse generator and drivers keep their architecture (NAND of the buffered clocks, one inverter
onto the pulse net, a latch, NAND and inverter per cell). Against the drawn gate load the driver's
output pmos is 16 um a scale unit, its NAND has the en input next to the output, each driver
carries 7.8 pF of decoupling a unit, and the gate path is scaled by weight plus 0.25. This keeps
every word change whole at ss_hot, but the cells conduct 23.6 to 29.1% of the period at the slow
corners and 31 to 35% at tt, which is outside 25 +- 1%. A conduction loop was planned and
reviewed but not built (``doc/failures/conduction_attempts.rst``).
