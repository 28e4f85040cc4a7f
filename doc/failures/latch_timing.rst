Driver latch timing
===================

With en taken straight from the decoder buffers into the latch, no clk_w phase
kept en at least 50 ps away from the latch closing over all four corners and
decoder delays of 120 to 450 ps (driver timing probes on scratch copies,
schematic). The latch closes when pulse rises, 255 ps
after the clk_i edge at ff_hot and 375 ps at ss_hot, while the decoder buffers
only spread by about 50 ps, and the best phase left 46 ps. A first choice of
130 ps also let en land 60 ps before the closing at ff_hot with a 450 ps
decoder delay, and the latch output then changed inside the conduction pulse
and left a runt of 0.44 V on every switch gate that changed.

en now passes through two inverters inside gumra_drv before the latch, so its
arrival tracks the pulse chain over the corners, the latch and its buffer were
upsized, and tw_phase was set to 75 ps (since moved to 165 ps, see
word_clock_phase.rst). Driver timing probes with the decoder stepping
all outputs every word (schematic) give no runt at ff_hot with decoder delays
of 120 and 450 ps.
