Frequency sweep in one transient
================================

The first bw bench ran five transients in one ngspice process with alterparam and reset. The
decoder's Icarus simulation does not come back after reset (ngspice reports mismatched input
counts), so only the first frequency carried a decoder, and the run took over 13 minutes.

The carrier now steps through 1.8 to 2.2 GHz inside one transient: the clocks come from a
piecewise-linear phase, and a marker source carries the frequency for the post step. At tt the
run takes 6 minutes (schematic).
