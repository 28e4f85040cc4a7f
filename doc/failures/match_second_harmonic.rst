Second harmonic at the drain
============================

The first match was set up on the array's own drain capacitance (about 4.5 pF) with a 1.34 nH
choke. It met the loss budget (1.2 dB), but the drain then saw 15 to 22 ohm at 2f0. The 25% pulse
carries a second harmonic of about a third of the peak current, so in a scratch transient of the
array with its switch gates driven by a 25% pulse (tt, schematic) the drain fell to 0.34 V late in the conduction
window at tt and peaked at 3.0 V. At vcasc = 1.62 V that leaves no headroom for the stack.

The drain node now carries 5.7 pF of cap_cmim on top of the array, about 10 pF in all, and a
0.74 nH choke resonates it at f0. Z(2f0) is 5.8 to 7.3 ohm over the corners of the match bench,
and the first tx run of the joined chain at tt kept the drain between 0.71 V and 2.66 V at code
63 (schematic). The cost is loss,
which rose from 1.2 dB to 1.6 dB in the match bench, because the choke has to store the energy of the larger drain
capacitance at a Q of 10.
