Word clock phase
================

With tw_phase at 75 ps the word bench counted runts at tt for both decoder
delays. At a decoder delay of 120 ps en reached the drivers 5 to 14 ps after
pulse rose, so it landed on the closing edge of the driver latch.

tw_phase is now 165 ps in every full-chain bench. The word bench (schematic)
then puts en at the drivers this far from the nearest rising edge of pulse:

========  ================  ================
Corner    dec_delay 120 ps  dec_delay 450 ps
========  ================  ================
tt        96 ps after       65 ps before
ss_hot    50 ps after       108 ps before
ff_hot    112 ps after      52 ps before
========  ================  ================

The two worst cases move in opposite directions with the phase, so about
50 ps is the most that any phase gives with the present latch path. ff_hot
counts no runt at either delay. ss_hot still counts one runt at every step and
tt one at every step that turns a cell off, but there every gate pulse at the
step is whole. The gate pulse ends about 15 ps (tt) and 120 ps (ss_hot) after
the clk_i rising edge, so the last old pulse and the first new one are split
across the cycle window that opens on that edge, and the part inside the
window is shorter than 80% of a whole pulse.
