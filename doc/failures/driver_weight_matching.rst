Driver matching across weights
==============================

The weight-1 cell conducted up to 4% (relative) less than the weight-8 cell at
tt (pulse bench, schematic). Two causes were found. The drivers were drawn with one finger per weight,
so the weight-1 driver had a single-finger drain with about twice the junction
area per micron of the multi-finger ones. The switch-gate wire load in
gumra_array is 10 fF plus 5 fF a unit, so its fixed part loads the small cells
more.

Every driver device on the gate path now has two fingers per weight (four for
the output PMOS), and the gate path is scaled by weight plus 0.4 rather than by
weight. The trim was set on the drain current in the pulse testbench, not on
the gate voltage, because the cell current only turns on near the top of the
gate swing.
