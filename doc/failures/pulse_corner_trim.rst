Conduction over corners
=======================

The pulse bench (schematic) gives 27.2% at tt, 21.6 to 22.5% at ss_cold and
ss_hot and 27.4 to 29.1% at ff_hot, and no corner is inside 24 to 26%.
At half vdd the switch gates are about 32% wide at tt and at ss_hot alike.
The cell current then loses about 5% of the period at tt and 9.5% at ss_hot,
because it turns on only near the top of the gate swing and the gate edges are
slower at ss. This loss is 1.8 times larger at ss than at tt, which is the
same ratio by which the nand3 pull-down to pull-up ratio moves the two
corners, so that ratio alone cannot centre both.

These changes were tried on scratch copies at tt and ss_hot and were not
kept:

- Output inverter and nand of gumra_drv twice as wide, with the pulse driver
  and the nand3 of gumra_pulse 1.3 to 1.6 times as wide. The gap between tt
  and ss_hot fell from 4.7% to 3.5%, but vdd power rose by 10 mW at tt and
  both corners came out near 28 to 32%.
- The output pmos alone twice as wide. The gap grew to 5.7%.
- An rppd resistor after the first clk_q inverter to delay the start of the
  pulse by a nearly fixed time. ss_hot collapsed to 11% or lost the pulse
  altogether while tt moved by less than 1%.
- The same resistor on the clk_i side. It widened tt and ss_hot by nearly the
  same amount (4.6% and 5.1% for the shortest resistor).

The most useful lead is the clk_q buffer. With its first inverter twice as
wide and its second 1.5 times as wide, tt rose to 29.5% and ss_hot to 28.1%,
so the gap fell from 4.7% to 1.4% for 0.1 mW more at tt. This widens the pulse
at both corners, so it still needs a narrowing trim that moves tt and ss_hot
by about the same amount. It was not kept, because that trim, the other two
corners and the latch timing were not run with it.

The weight-1 cell at ff_hot conducts 1.5% more than the others, although its
gate waveform matches theirs within about 1 ps. Its current turns on earlier
inside the array, so a fix in the gate scaling would upset the match at tt and
ss.
