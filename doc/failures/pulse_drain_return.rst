Pulse testbench drain return
============================

The first pulse testbench held the cell drains at vcasc against ground. The
pulsed drain current of all ten cells then returned through the vss down-bonds,
and vss rang by about 0.25 V at the carrier (tt, schematic). The bounce moved the switch gates,
vbn and vcg against vss, and the weight-1 current was dominated by it.

The drains are now held at vcasc against the local vss, so the drain current
returns on chip as it does through the match capacitors in the full chain.
