Pulse lost at the slow corners
==============================

At ss_cold and ss_hot the cells did not conduct at all. The nand3 formed the
125 ps pulse from the raw clocks with 8 um devices and three inverters then
buffered it onto the pulse net, so the pulse passed six stages of slow edges.
In a scratch run at ss_hot (schematic) each stage took about 50 ps, the pulse net peaked at 0.87 V and the
switch gates at 0.23 V.

Both clocks are now buffered by two inverters first, because a 50% clock keeps
its width through slow edges, and a nand3 with 66 um stack devices feeds a
single inverter onto the pulse net. The pull-down of the nand3 is stronger than
its pull-up, so the pulse leaves it wider than 125 ps by an amount that grows
with the stage delay. This offsets the later turn-on of the cell current at the
slow corners, where the current lags the gate by about 40 ps against 25 ps at
tt. The ratio of pull-down to pull-up trades tt against ss_hot, and no single
ratio brings both inside 24 to 26% with the present drivers.

The pulse bench also ran only eight clk_i edges, one short of the post's
eight-cycle window, and now runs to 9 ns.
