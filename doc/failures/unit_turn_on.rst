Slow unit turn-on
=================

With a 144 um by 0.25 um current source and a 240 um by 0.6 um cascode, the
array current was still rising at the end of a 125 ps gate pulse and reached
only 128 mA of its 167 mA DC value (transient of the array with 150 pF on vbn
and vcg, tt, schematic). While the switch is off the cascode source c<k>
charges up to vcg minus the cascode threshold, and the current source has to
pull that charge out again before the drain conducts.

The current source was cut to 96 um by 0.18 um and the cascode to 120 um by
0.45 um. The same transient then reaches 139 mA 50 ps after the gate edge and
154 mA at its peak.
