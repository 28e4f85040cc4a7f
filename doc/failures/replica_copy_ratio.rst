Replica copy ratio drifting over corners
========================================

The first bias gave a unit current of 2.43 to 2.86 mA over the four corners
instead of 2.56 mA. Two effects added up. The replica cascode drain sits at
vbn (0.6 to 0.8 V) while the array cascode sits near vcasc, so the array
cascode sees a lower threshold and holds its source 20 to 45 mV higher. The
short current-source device turns that into several percent of current. The
1:1 nmos reference mirror at l = 2 um also lost 5 to 10% because its output
drain sits 0.2 to 0.4 V above the diode.

The replica cascode was widened to a third of a unit while the rest of the
replica stays a quarter, so its lower density offsets the threshold shift, and
the reference mirror was lengthened to l = 8 um. The unit current is now 2.45 to
2.72 mA (unit bench, schematic), which is still outside 2%.

The replica was later halved to an eighth of a unit (its cascode a sixth) to
save 0.4 mW of vdd. The unit current at ss_hot stayed at 2.45 mA and the
full-scale spread rose from 1.3% to 1.6% (dnl bench, 30 samples, tt,
schematic).
