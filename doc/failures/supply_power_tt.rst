Total supply power at tt
========================

After the switch drive was rebuilt for the slow corners, the whole sign-off run gave 110.09 mW
of total supply power at tt against the 110 mW row (tx, schematic). The bias fed 640 uA into a
replica of a quarter of a unit, more than its 3% full-scale spread needed (1.3% measured).

The replica is now an eighth of a unit at 320 uA. The next whole run gave 108.7 mW at tt and a
full-scale spread of 1.6% (tx and dnl, schematic).
