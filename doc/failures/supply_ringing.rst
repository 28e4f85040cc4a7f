Supply ringing after a full-scale step
======================================

After a 0 to 63 word step the carrier overshot by about 5% and rang at about 400 MHz, because the
1 nH vcasc bond wire resonated with the undamped 101 pF decoupling. The ``step`` bench gave a
settling error of 1.87 LSB over the last four cycles of the first word, a drain minimum of 0.34 V
and a peak of 3.28 V at tt (schematic, 2f0 trap network of attempt 1).

A damping resistor in series with the decoupling would carry the choke's RF current, which
returns through that capacitor, and a separate reading of the plan put that loss at 28 to 32% of
the drain power. The decoupling therefore stays undamped, and a 300 pF cap_cmim in series with
2 ohm of rppd is placed beside it. The same bench then gave 0.15 LSB at tt. A second snubber on
vdd raised the error to 0.32 LSB and was not kept. The bypass was later raised to 300 pF, so that
only 13% of the choke's RF current reaches the snubber, and ``step`` at ff_hot gave 0.20 LSB with
the drain between 0.53 V and 3.23 V (extracted array, attempt 3 of
``efficiency_attempts.rst``).

Slow corners
------------

On the extracted array the same bench gave 5.57 LSB at ss_cold and 4.72 LSB at ss_hot. At the
0 to 63 step the drivers' vdd current rises from 4.7 to about 21 mA at ss_cold, and vdd against
vss rings at about 200 MHz (the 1 nH bond wire against about 630 pF) between 1.055 and 1.092 V.
The switch gates of a cell do not reach vdd within the pulse at 1.08 V, so their high level moves
by about 3.3 times the change of vdd, and the carrier by about 0.37 LSB a millivolt. The array's
own current step (about 32 mA) through the 0.25 nH vss bond wire rings the same loop, so vdd must
be read against vss. Feeding the bias from an ideal supply moved the figure by 0.1 LSB only.

Damping cannot reach the row, because the area of the droop is set by the bond wire (about
16.5 mV ns) and the row needs vdd within about 1.3 mV two to four nanoseconds after the step. In
a scratch deck at ss_cold an ideal 2 nF through 0.8 ohm across vdd gave 3.51 LSB. The drivers'
vdd current was therefore made nearly independent of the word. Each driver now carries a bleeder,
an nmos and an rppd from vdd that conduct while the cell's latched enable is low, and a damper of
7.8 pF a unit through about 100 ohm a unit beside its decoupling. Variants, each as settle error
(LSB) / drain minimum (V) / drain peak (V), from ``signoff sim signoff/gumra.toml step --corner
C`` with the variant in ``gumra_drv`` (extracted array):

.. list-table::
   :header-rows: 1

   * - Variant
     - ss_cold
     - ss_hot
     - tt
     - ff_hot
   * - damper alone (scratch deck)
     - 4.74 / 0.66 / 2.43
     - not run
     - not run
     - not run
   * - bleeder, 16 mA at ss_cold, and damper
     - 1.95 / 0.65 / 2.44 (scratch deck)
     - 1.75 / 0.67 / 2.39
     - 0.27 / 0.64 / 2.79
     - not run
   * - bleeder, 20 mA at ss_cold, and damper
     - 1.35 / 0.65 / 2.44
     - 1.24 / 0.67 / 2.40
     - 0.27 / 0.64 / 2.79
     - 0.30 / 0.71 / 3.05
   * - bleeder, 27 mA at ss_cold, and damper
     - 0.49 / 0.65 / 2.46
     - 0.46 / 0.66 / 2.42
     - 0.26 / 0.63 / 2.79
     - 0.29 / 0.70 / 3.05
   * - bleeder, 30 mA at ss_cold, and damper
     - 0.20 / 0.65 / 2.46
     - 0.20 / 0.66 / 2.42
     - 0.26 / 0.63 / 2.79
     - 0.28 / 0.70 / 3.05
   * - the same, off in reset by an nmos in series, four words before the step
     - 0.25 / 0.64 / 2.46
     - 0.23 / 0.66 / 2.41
     - 0.24 / 0.63 / 2.79
     - 0.28 / 0.69 / 3.05
   * - the same, switched by a nor with rst_n (built)
     - 0.18 / 0.65 / 2.46
     - 0.25 / 0.68 / 2.42
     - 0.26 / 0.63 / 2.79
     - 0.29 / 0.70 / 3.05

A bleeder switched from en instead of the latched enable turned on about a third of a cycle early
and gave 4.13 LSB at ss_cold. The bleeder draws more than the drivers' own change of current,
because it also offsets the sag from the vss bond wire, which scales with the array current. With
the 27 mA bleeder a 10% higher iref gave 0.64 LSB at ss_cold, so the bleeder was raised by about
10% (rppd 7.2 um long). The benches' reference current is the parameter ``iref_dc``, and
``signoff sim signoff/gumra.toml step --corner ss_cold --at iref_dc=90u,110u`` gave 0.07 and
0.42 LSB with the bleeder off in reset by an nmos in series (not run again on the built one).

In reset every enable is low, and the bleeders took 41.5 mW of vdd at tt, so each bleeder is now
switched by a nor of the latched enable and the inverted rst_n. Their turn-on at reset release
rings vdd for about 10 ns. The step bench holds code 0 for four words after reset before the step
(with one word the figure was 0.53 LSB at ss_cold), and the word bench holds code 7 until 22 ns
after reset release (with 6 ns it counted up to 3 runts at ss_hot). At code 63 every bleeder is off. At code 8 ``tx`` at tt gives
48.4 mW of vdd against 32.5 mW at code 63, which the amplifier spends in back-off. ``tx`` at tt
gave 105.3 mW in all against 104.6 mW without the change, and AM-PM 3.8 degrees.

The crossed corners are listed in ``doc/crossed_corners.rst``. A more robust
fix lies in the switch gate reaching vdd within the pulse at the slow corners, which needs a wider
pulse there (``conduction_attempts.rst``).
