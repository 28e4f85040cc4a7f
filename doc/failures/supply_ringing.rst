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
