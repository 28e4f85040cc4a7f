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

Enable to q across weights
--------------------------

The latch's x_b inverter was the same at every weight and drove a q stage
that grew with weight, so q of the weight-8 cells lagged that of weight 1 by
25 to 33 ps at ff_hot and 50 to 69 ps at ss_hot. An en that landed near the
latch closing could then reach the binary and the thermometer cells in
different cycles, and the word bench counted runts at decoder delays of 300 and
315 ps at ss_hot and 405 and 415 ps at ff_hot. A weight-1 q that falls before a
weight-8 q rises opened the same window, so rise and fall count as well.

A latch whose x_b and q stage scale as weight plus 3, with a dummy inverter
whose output is left open to give x the same load at every weight, was tried.
The pmos of x_b and the nmos of the q stage were narrowed until rise and fall
agree. It was not kept: with the compensated bias it raised the model's nominal
carrier DNL at ss_cold from 0.126 to 0.210 LSB (``signoff sim
signoff/gumra.toml model_dnl --corner ss_cold --samples 0`` on scratch copies
with and without it, extracted array). The likely path, not checked, is the
q stage, which no longer grows in step with the nand it drives, so the cells'
gate waveforms and carrier weights no longer match. The landed latch stays, and the word rows run the
decoder's own delays, which lie outside the windows of F1 in
``doc/design_review.rst``. The delays
below are from en at the driver pin to q at half vdd, in a scratch deck outside
the project: each driver fed by the decoder's output cell (sg13g2_buf_1) from a
30 ps ramp, as in the benches, its switch-gate output loaded by 80 fF a unit,
pulse held low (ngspice, schematic).

.. list-table:: en to q (ps), rise / fall
   :header-rows: 1

   * - Corner, latch
     - weight 1
     - weight 2
     - weight 4
     - weight 8
     - spread
   * - ss_hot, before
     - 268 / 239
     - 277 / 245
     - 295 / 260
     - 336 / 288
     - 98
   * - ss_hot, after
     - 315 / 309
     - 315 / 312
     - 313 / 314
     - 317 / 314
     - 8
   * - ff_hot, before
     - 115 / 108
     - 120 / 111
     - 129 / 119
     - 149 / 133
     - 41
   * - ff_hot, after
     - 137 / 142
     - 137 / 144
     - 138 / 146
     - 139 / 146
     - 9
   * - tt, before
     - 167 / 150
     - 173 / 155
     - 185 / 165
     - 211 / 184
     - 61
   * - tt, after
     - 197 / 197
     - 198 / 199
     - 197 / 201
     - 199 / 201
     - 4
   * - ss_cold, before
     - 272 / 239
     - 281 / 244
     - 299 / 259
     - 339 / 288
     - 100
   * - ss_cold, after
     - 319 / 310
     - 319 / 312
     - 316 / 313
     - 320 / 312
     - 10

The spread is the largest less the smallest delay over the weights and both
edges. With that latch the weight-1 cells switched about as late as the
weight-8 cells did, and the weight-8 delays moved by less than 30 ps at every
corner. The two findings below were made with it.

Last pulse before a word change
-------------------------------

The decoder-delay sweep (``make word_sweep``, ``doc/decoder.rst``) found the
last pulse at code 63 up to 0.97 units short at ss_hot when en reaches the
drivers between about 30 ps before and 10 ps after the rise of the pulse
(dec_delay 530 to 570 ps). The word post counts that as one runt at the step
63 to 0. A rerun of the sweep's deck at ss_hot with dec_delay at 550 ps, saving
more nodes (ngspice on the deck that ``signoff sim`` wrote, extracted array),
showed the shortfall on the pulse net itself. In the last cycle it was 170.6 ps
wide at half vdd and peaked at 1.068 V, against 171.9 ps and 1.074 V in the
cycles before, and the switch gate of cell 9 was 180.6 ps wide against
183.2 ps. vdd against vss moved by less than 0.3 mV, and q by less than 5 mV.
With dec_delay at 500 ps, where en arrives 61 ps before the rise, that gate
was 182.8 ps wide.

en_d falls about 100 ps after en, inside that pulse, while the latch is closed.
The only device that joins en_d to the shared pulse net is the latch's pmos
pass device, whose gate is on pulse, so its overlap capacitance in all ten
drivers is the likely path. Feeding that gate from a local copy of pulse, as
pulse_b already is for the nmos, would keep the edge off the shared net. It has
not been tried.

Window at the latch closing
---------------------------

With every weight taking the same time, a word change still cuts the first
pulse of the new word when en passes the open latch so late in the low phase
that q reaches the nand after the next pulse has risen. The cut is then the
same in every cell that changes. The word bench at tt (``signoff sim
signoff/gumra.toml word --corner tt --at dec_delay=285p,325p,365p`` and
``--at dec_delay=335p,345p,355p``, extracted array) gave these first cycles
after the steps 7 to 8 and 8 to 55, in units:

.. list-table::
   :header-rows: 1

   * - dec_delay (ps)
     - 285
     - 325
     - 335
     - 345
     - 355
     - 365
   * - en before the pulse rise (ps)
     - 231 to 240
     - 191 to 199
     -
     -
     -
     - 153 to 160
   * - 7 to 8
     - 7.98
     - 7.61
     - 7.22
     - 6.73
     - 6.01
     - 4.65
   * - 8 to 55
     - 53.6
     - 51.5
     - 49.3
     - 46.5
     - 42.3
     - cut

en to q is about 200 ps at tt, so the cut starts where en arrives less than
that before the rise. At 285 ps the first cycle of 55 is low only because vdd
recovers from the step (``word_step_droop.rst``). The decoder's own range at tt
is 285 to 365 ps as dec_delay with the 5% derate and 308 to 343 ps without it
(``doc/decoder.rst``), so its later part lies in the window. The word post with
gates counted on above 90% of vdd for 80% of the usual width gives 4 runts at
355 and 365 ps. With the count from the gate widths against each cell's steady
width, the other steps carry runts from 335 ps on, and the step 8 to 55 carries
3 at every delay run. No word row runs at tt. The sweep found no
such cut over the decoder's ranges at ss_hot and ff_hot, and ss_cold gave none
at 470 and 595 ps. At ss_hot the word bench reaches the window with dec_delay at
250 ps, below the decoder's range (a cut first pulse at the step 7 to 8).

A change of the clk_w phase moves the window at every corner at once and was
not tried (``word_clock_phase.rst``). A second latch in front of this one,
transparent while pulse is high, would move every change of q to just after the
pulse falls, whatever the decoder delay. It has not been built.
