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
     - 36 um / 0.13 um, 8 fingers
     - g<k> from the cell's driver
   * - current source, sg13_lv_nmos
     - 96 um / 0.18 um, 16 fingers
     - vbn

The switch sees vdd less the current-source drop (0.11 to 0.20 V). It was first widened from 32 to
44 um for the drop at ss_hot, and is now 36 um, the width that its own overdrive needs for 0.073 V
at ss_hot (see the second pass below). The bias replica is a quarter of a unit in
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
carries 7.8 pF of decoupling a unit, and the gate path is scaled by weight plus 0.25 (since the
second pass, 0.82 times that). This keeps every word change whole at ss_hot, but the cells conduct
23.6 to 29.1% of the period at the slow corners and 31 to 35% at tt, which is outside 25 +- 1%. A
conduction loop was planned and reviewed but not built (``doc/failures/conduction_attempts.rst``).

Unit and drive, second pass
---------------------------

The drawn array gives the unit's drain current an I(f0)/Idc of 1.37 to 1.44, against 1.6 that 28%
at ss needs. A one-unit probe (the ``pulse`` bench with the schematic array and the drawn wire
loads, 9 fF a unit on each switch gate, 20 fF a unit on each cascode source and 0.44 pF on the
drain) was used to try seven changes of the unit and its drive at the four corners before any
change of the array. None reached 1.6 at ss_hot (``doc/failures/unit_probe.rst``). At ss_hot
the pulse net, the NAND output and the switch gate each take about 100 ps from 10 to 90%, a
fifth of the period, so the cell current is close to a triangle there. Every change that cut
the tail after turn-off (a clamp on the cascode source, a faster fall) also narrowed the
slow-corner conduction from 25% to between 15 and 23%, because the stage that drives it is
slowed or the tail no longer counts toward the width at half height. The best ss_hot figures
were 1.52 to 1.54.

The unit therefore keeps its stack, and this pass takes drive energy out of it instead. The unit
bench shows 0.059 V across the switch at ss_hot against the 0.08 V row, so the switch is
narrowed to the width that its own overdrive needs, and the drivers follow it.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Planned
   * - switch, sg13_lv_nmos, a unit
     - 44 um / 0.13 um, 8 fingers
     - 36 um / 0.13 um, 8 fingers
   * - replica switch in gumra_bias (a quarter unit)
     - 11 um
     - 9 um
   * - driver gate path scale
     - weight + 0.25
     - 0.82 (weight + 0.25)
   * - cascode, current source, pulse generator, bleeders, bias
     - unchanged
     - unchanged

On the probe the switch at 34 um with the drivers scaled by 0.77 gave the same I(f0)/Idc
(1.47 to 1.54) and conduction (23.4 to 32.2%) as before, with 18% less vdd power in the pulse
generator and drivers (20.3 against 24.6 mW at tt, 14.8 against 17.7 mW at ss_hot, 26.7 against
32.6 mW at ff_hot), and 0.077 V across the switch at ss_hot. The planned 36 um keeps about 5 mV
more margin to the row.

Budget at code 63, extracted array. The figures before the change are from the whole sign-off
run of commit 20bdbcf, and those after it from ``signoff sim signoff/gumra.toml tx`` at each
corner on the redrawn array. The narrower switch also lowers the unit's peak current a little, so
output power falls by up to 0.15 dB where the drain is not limited.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vdd power before / after (mW)
     - 32.5 / 27.9
     - 23.5 / 20.5
     - 23.0 / 20.1
     - 42.3 / 36.2
   * - output power before / after (dBm)
     - 13.47 / 13.36
     - 11.26 / 11.29
     - 10.76 / 10.78
     - 14.02 / 13.87
   * - efficiency before / after (%)
     - 21.1 / 21.9
     - 17.9 / 18.8
     - 16.3 / 17.1
     - 20.5 / 21.2
   * - unit I(f0)/Idc, lowest weight, before / after
     - 1.38 / 1.39
     - 1.44 / 1.45
     - 1.37 / 1.38
     - 1.39 / 1.40
   * - needed for the efficiency row
     - 28%
     - 28%
     - 28%
     - 28%

The redrawn array merges to 33 devices, as before, and passes its own DRC, LVS and row
(``signoff/gumra_array.toml``). On the schematic without wire loads (``signoff sim
signoff/gumra.toml tx --schematic``) the drain carries about 3.8 pF instead of the drawn 4.7 pF,
so the match, which is set for the drawn array, is detuned there. That run gave 12.83 dBm and
20.8% at tt, 11.41 dBm and 19.0% at ss_hot and 12.95 dBm and 18.7% at ff_hot, against 13.36 dBm
and 21.9%, 10.78 dBm and 17.1% and 13.87 dBm and 21.2% on the extracted array. The pulse bench
gave a unit I(f0)/Idc of 1.49 to 1.55 on the schematic and 1.38 to 1.45 (lowest weight) on the
extracted array, and 19.8 against 22.9 mW of vdd in the pulse generator and drivers at tt.

The efficiency and output-power rows stay out of reach with this unit. The next step is the load
and the current over corners, and the drive edges at the slow corners stay the limit for the
unit's fundamental.

Driver scale for the slow corners
---------------------------------

At ss the switch gates peak at about 1.0 V within the pulse, below vdd, and the cells conduct only
near the top of that swing. A cell's carrier weight then follows its driver's gate amplitude as
much as its current source. In ss_hot mismatch sample 18 of the CI run of commit 00fcf31
(extracted array), the model's worst carrier DNL (0.523 LSB, at code 8) was checked on the
transistors with the model's own cells deck, every rail ideal
and the drain held at vcasc, running the cells of codes 7, 8 and 63. The transistors gave 0.503 LSB
at code 8, so the model reads the cells correctly and the spread is in the circuit. The seven
8-unit cells' gate peaks spread from 0.983 to 1.014 V, and their fundamental a unit from 0.622 to
0.686 mA, in the same order.

The driver gate path is therefore scaled up by 1.15, to 0.94 (weight + 0.25), which takes back
part of the 0.82 of the second pass. The switch, the replica, the pulse generator and the rest of
the driver stay as they are.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - output power, 0.82 / 0.94 (dBm)
     - 13.36 / 13.41
     - 11.29 / 11.45
     - 10.78 / 10.94
     - 13.87 / 13.89
   * - efficiency, 0.82 / 0.94 (%)
     - 21.9 / 21.6
     - 18.8 / 18.9
     - 17.1 / 17.3
     - 21.2 / 20.9
   * - vdd power, 0.82 / 0.94 (mW)
     - 27.9 / 29.6
     - 20.5 / 21.7
     - 20.1 / 21.4
     - 36.2 / 38.5
   * - conduction, lowest to highest weight, 0.82 / 0.94 (%)
     - 31.2-34.9 / 31.6-34.9
     - 23.3-26.1 / 23.7-25.7
     - 24.0-29.2 / 24.2-28.0
     - 29.3-32.1 / 29.2-31.9
   * - conduction spread, 0.82 / 0.94 (%)
     - 11.4 / 10.3
     - 11.7 / 8.1
     - 20.6 / 14.7
     - 9.1 / 8.9

The 0.82 figures are from the CI run of commit 03fe509 and the 0.94 figures from ``signoff sim
signoff/gumra.toml tx`` and ``pulse`` at each corner on a scratch copy with the change, restated
from the whole sign-off run of the built change where they differed (extracted array). In the cells deck of ss_hot sample 18 the carrier DNL at code 8 fell from 0.503 to 0.445
LSB. Scaling by 1.3 gave 0.436 LSB there, but cost 0.5 points of efficiency at tt and gained
nothing at ss_hot, and scaling the output pmos alone by 1.3 loaded the NAND and made it 0.928 LSB.
Efficiency at the worst corner rises by 0.2 points and falls by 0.3 points at ff_hot.
