Pulse net drive
===============

A NAND3 followed by a single inverter could not drive the pulse net, which
carries the pulse inputs of all ten drivers and their latch clocks (about
0.8 pF). In the pulse bench (schematic) the pulse peaked near 1.05 V at tt, and at ss_cold it reached 0.7 V and
no driver switched, so the array carried no current.

The NAND3 is now followed by an inverter and a fanout-of-three buffer (three
inverters in all), with a 110 um PMOS on the pulse net. That chain still lost the pulse at the
slow corners and was replaced (pulse_slow_corners.rst).
