Unit fundamental at the slow corners
====================================

The unit's drain current must reach an I(f0)/Idc of 1.6 at ss_hot for the efficiency row to be
within reach (1.80 for a 25% rectangle). The drawn array gives 1.37 to 1.44. Each variant below
was tried on a one-unit probe before any change of the array: a scratch copy of the ``pulse``
bench in which the array is the schematic with estimated wire loads (9 fF a unit on each switch
gate, 20 fF a unit on each cascode source, 0.44 pF on the drain), run with ngspice on one thread
at the four locked corners, and measured by ``gumra.post pulse``. The scratch copy and the script
that wrote its variants are not committed. Figures are I(f0)/Idc and conduction of the weights
1 / 2 / 4 / 8, and the vdd power of the pulse generator and drivers.

Where the current goes
----------------------

At tt the switch gate falls in about 40 ps, but the unit current is still 0.8 mA of its 1.9 mA
peak at the end of the fall and decays over about 250 ps, while the cascode source climbs from
0.31 to 0.62 V. At turn-on the cascode source first shares its charge with the current-source
drain (0 to 0.3 V) and only then does the drain current rise. At ss_hot the pulse net, the NAND
output and the switch gate each take about 100 ps from 10 to 90%, a fifth of the period, the
switch gate tops out at 1.04 V, and the current rises over about 120 ps.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - probe as landed
     - 1.46 / 1.46 / 1.46 / 1.46, 32.8 / 30.6 / 30.6 / 30.5%, 24.6 mW
     - 1.53 / 1.52 / 1.51 / 1.51, 23.2 / 24.5 / 25.2 / 25.1%, 18.0 mW
     - 1.48 / 1.47 / 1.47 / 1.47, 22.6 / 24.9 / 25.6 / 25.5%, 17.7 mW
     - 1.47 / 1.47 / 1.48 / 1.49, 29.1 / 27.6 / 27.5 / 27.6%, 32.6 mW

Attempt 1: charge the cascode source from the driver
----------------------------------------------------

A capacitor from each driver's NAND output to the cascode source (40 and 70 fF a unit) was meant
to lift the source as the unit turns off and lower it as it turns on, so that the drain neither
supplies the tail nor waits at turn-on. With 40 fF the ratio fell to 1.33 to 1.35 at tt and
ff_hot, and at ss_cold and ss_hot the cells hardly conducted. The NAND output leads the switch
gate by an inverter delay, so it lifts the source while the switch still conducts, and the extra
load slows the NAND so far that the slow-corner gates no longer rise within the pulse.

Attempt 2: clamp the cascode source from vdd
--------------------------------------------

An nmos a unit from vdd to the cascode source, gated by the driver's NAND output, pulls the source
up to vdd less a threshold as the unit turns off.

.. list-table::
   :header-rows: 1

   * - Clamp a unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 4 um
     - 1.53 / 1.53 / 1.53 / 1.53, 31.7 / 30.1 / 30.2 / 30.2%
     - 1.56 / 1.54 / 1.53 / 1.54, 21.3 / 22.2 / 22.7 / 22.4%
     - 1.51 / 1.50 / 1.49 / 1.50, 21.6 / 22.6 / 23.1 / 22.9%
     - 1.66 / 1.65 / 1.65 / 1.66, 27.7 / 26.2 / 26.3 / 26.9%
   * - 10 um
     - 1.60 / 1.59 / 1.59 / 1.60, 30.8 / 29.1 / 29.4 / 29.3%
     - 1.57 / 1.53 / 1.51 / 1.49, 18.2 / 17.2 / 16.5 / 15.8%
     - 1.54 / 1.51 / 1.50 / 1.49, 19.2 / 18.1 / 17.5 / 16.8%
     - 1.72 / 1.70 / 1.70 / 1.71, 27.7 / 25.2 / 25.5 / 26.1%

At ss vdd less the clamp's threshold (with its source near 0.5 V) is about where the cascode cuts
off anyway, so the clamp gains little there, and the clamp's gate slows the NAND output. The
``tx`` bench on the 4 um clamp (same probe array, drain load as landed) gave 19.7% and 12.90 dBm at
tt against 20.2% and 13.03 dBm without it, and 15.6% and 10.38 dBm at ss_hot against 17.5% and
11.16 dBm. vcasc power fell by 3.3 to 5.5 mW, but vdd rose by 0.5 to 3.0 mW and the narrower
slow-corner pulse lost more fundamental than the tail had cost.

The same clamp from an ideal line held at vcg less 0.50 V (a feasibility run, not a circuit)
gave 1.57 at tt, 1.46 to 1.55 at ss_cold, 1.46 to 1.52 at ss_hot and 1.64 to 1.67 at ff_hot, with
16 to 19% conduction at ss. A fixed 0.62 V line let the cascodes of the cells that were off
conduct into it at tt and ff_hot, where their cut-off lies higher, so the clamp line must track
vcg.

Attempt 3: faster edges
-----------------------

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - switch-gate nmos doubled (faster fall)
     - 1.53 / 1.53 / 1.53 / 1.53, 27.1 / 25.6 / 25.8 / 25.8%, 26.7 mW
     - 1.43 / 1.49 / 1.51 / 1.51, 24.6 / 14.8 / 14.5 / 14.2%, 16.7 mW
     - 1.38 / 1.42 / 1.44 / 1.45, 23.8 / 15.5 / 15.3 / 15.0%, 16.5 mW
     - 1.52 / 1.52 / 1.53 / 1.54, 24.2 / 23.4 / 23.6 / 23.7%, 36.9 mW
   * - whole driver 1.5 times
     - 1.46 / 1.46 / 1.47 / 1.47, 32.9 / 30.5 / 30.5 / 30.5%, 30.3 mW
     - 1.58 / 1.56 / 1.56 / 1.56, 17.4 / 19.8 / 20.9 / 20.7%, 21.1 mW
     - 1.52 / 1.51 / 1.50 / 1.51, 17.3 / 20.2 / 21.2 / 21.2%, 20.7 mW
     - 1.47 / 1.47 / 1.48 / 1.49, 28.9 / 27.5 / 27.5 / 27.8%, 40.8 mW

A stronger fall loads the NAND, and a larger driver loads the pulse net, so at ss the gate rises
later and the slow-corner conduction falls to 14 to 21%.

Also run
--------

A lower cascode bias (the bias's rppd from 10 to 6 um, about 90 mV lower vcg) moved the ratio by
less than 0.01. The unit bench then showed the current source near triode (0.18 V at ss_hot), the
stack knee 0.17 V higher and the unit current 1 to 5% lower, so it was not kept.

A switch of 34 um with the drivers scaled by 0.77 left the ratio (1.47 to 1.54) and conduction as
they were and cut the vdd power of the pulse generator and drivers by 18% (20.3, 15.0, 14.8 and
26.7 mW). The unit bench gave 0.077 V across the switch at ss_hot. This is the change that goes
on, at 36 um for margin to the 0.08 V row (``doc/output_stage.rst``).

Analysis
--------

The slow corners set the limit. A trapezoid of 25% at half height whose edges take 100 ps from 10
to 90% (125 ps ramps), as the pulse net and each driver stage show at ss_hot, has an I(f0)/Idc of
1.80 sinc(0.25) = 1.62 before any tail, and the cell current there follows the switch gate only
above about 0.75 V of its 1.04 V. Every variant that shortens the tail either loads the stage that
makes the slow-corner edge or removes charge that counted toward the width, so the ss conduction
falls and with it the fundamental. The best ss_hot figure over these attempts is 1.52 (driver 1.5
times, weight 1; 1.54 for the 10 um clamp, weight 1), against 1.6. With the stack, pulse generator
and NAND-inverter drivers of the specification, the ratio at ss_hot is out of reach by these three
attempts, and ``unit_f0_ratio`` and ``efficiency`` stay in ``signoff/pending`` with their figures.
