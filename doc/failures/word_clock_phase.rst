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
50 ps is the most that any phase gives with the present latch path.

The post step then still counted one runt at most steps at tt and ss_hot,
although every gate pulse at the step was whole. The gate pulses end about
15 ps (tt) and 120 ps (ss_hot) after the next clk_i rising edge, and the
cycle windows opened on that edge, so a pulse was split across two windows.
The windows now open half a period away from the median gate-pulse centre,
and the same waveforms count no runt at tt, ss_hot and ff_hot for both
decoder delays.
