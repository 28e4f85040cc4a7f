Time step collapse on vss
=========================

tx stopped at ss_hot (7.1 ns) and ss_cold (25.6 ns) with "timestep too small", trouble on node
vss, each time at a clock edge. The bench tied the chip's vss to the board through the 0.25 nH
down-bonds alone, so the node had next to no capacitance to the board and formed a very fast
resonance with the bond wire. A first attempt with a 4 ps step and rshunt carried tt and ff_hot
through but not the slow corners.

The bench now gives the ground pads 2 pF to the board (benches/supplies.inc). The same 12 ns run
at ss_hot then finished (scratch copy of tx, schematic).
