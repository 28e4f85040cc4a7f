Decoder
=======

gumra_dec (``rtl/gumra_dec.sv``) turns the 6-bit word into the ten cell enables. en[2:0] are the
binary cells of 1, 2 and 4 units, and en[3 + k] turns on the k-th thermometer cell of 8 units when
code[5:3] is above k. All ten outputs are registered on the rising edge of clk_w and cleared by the
asynchronous rst_n. The carrier therefore follows the code pins one word later.

Testbenches
-----------

The logic bench (``benches/logic.sh``) runs two Icarus testbenches on the RTL and prints their
counts.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Stimulus
     - Figure
   * - ``tb/gumra_dec_tb.sv``
     - every code up and down, the word sequences of the tx, word and step benches, all 64 x 64 code
       pairs, and a reset from code 63; en is checked just before and just after each clock edge
       against a model that fills the cells by units, and any change away from a clock edge counts
     - failures (16685 checks)
   * - ``tb/gumra_dec_reset_tb.sv``
     - power-up with code and rst_n unknown and the clock stopped, the clock running, stopped high,
       unknown and floating during reset, and reset falling on a clock edge; the register is forced
       unknown before each case
     - reset_unknowns (26 checks)

The check counts are those that ``make logic`` prints. A missing count, a repeated one or one in
another form fails the bench. The planted fault ``tests/faults/dec_therm_slip.patch`` compares the
thermometer bits with >=. Applied by hand to a copy and run through ``benches/logic.sh``, it gave
14585 failures, and the CI run catches it.

Implementation
--------------

The flow bench (``flow/run.sh``) takes the RTL through the PDK's stock OpenROAD flow at a 4 ns
clock, with CORNERS = slow fast, and times the routed block with OpenSTA at each corner in its own
session, with a 5% derate on cells and nets and the flow's SPEF (one nominal extraction). Port
delays count from the registers' mean clock arrival: inputs arrive 0.1 to 2.0 ns and outputs are
taken 0.0 to 2.0 ns after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Detailed-route violations
     - 0
   * - Worst setup slack (slow, 1.08 V, 125 C)
     - 0.965 ns
   * - Worst hold slack (fast, 1.32 V, -40 C)
     - 0.110 ns
   * - Cells
     - 41 (10 flip-flops), 760 um2, and fillers
   * - Die
     - 96.00 x 98.28 um

These are from the CI run of commit 6fe1f49; the CI run of every landing prints them again. The
flow bench took 0.9 CPU-minutes there.

In the transistor benches
-------------------------

Every transistor bench that holds the decoder (tx, ripple, bw, step, word, reset and the stepped
transient of the model bench) runs the RTL through ngspice's d_cosim (``netlist/gumra_dec.spice``).
The registers' clock-to-output time is the bench parameter dec_delay. After it, the output bridge
(a 30 ps ramp) and the decoder's output cells (sg13g2_buf_1, as in the routed block) bring en to
the drivers, so en lands 0.06 ns (ff_hot) to 0.10 ns (ss_hot) later than dec_delay alone. The
word bench at ff_hot with dec_delay at 300 ps puts en at the drivers 358 to 360 ps after clk_w
(``signoff sim signoff/gumra.toml word --corner ff_hot --at dec_delay=300p``).

The flow's synthesised netlist was tried in place of the RTL and toggled en9 between clock
edges at ff_hot (``doc/failures/decoder_gate_level.rst``). ``make syn``, which ``make test`` runs,
still builds it with the flow's synthesis step and compares a trace of it with the RTL over every
code and a reset in Icarus, and fails if they differ.

Decoder timing at the bench corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's Liberty files exist only at 125 C (slow) and -40 C (fast), so the decoder's clock-to-en
times at the bench corners were simulated in ngspice. A scratch deck held the routed block's
clock tree (two levels of sg13g2_buf_2), its ten sg13g2_dfrbpq_1 and their output sg13g2_buf_1 from
the kit's SPICE netlists, each net loaded by its total capacitance in the flow's SPEF (``make
flow``), and each en loaded by its driver. clk_w was driven as in the benches. The table gives the
earliest and the latest time over the ten outputs and both edges, and the dec_delay at which the
benches place en at the same times, rounded outward to 5 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - clk_w to en (ns)
     - With the 5% derate (ns)
     - Bench after dec_delay (ns)
     - dec_delay (ps)
   * - ss_hot
     - 0.607 to 0.658
     - 0.576 to 0.691
     - 0.101 to 0.105
     - 470 to 590
   * - ff_hot
     - 0.274 to 0.293
     - 0.260 to 0.308
     - 0.059 to 0.060
     - 200 to 250
   * - tt
     - 0.383 to 0.416
     - 0.364 to 0.436
     - 0.073 to 0.075
     - 285 to 365
   * - ss_cold
     - 0.610 to 0.662
     - 0.579 to 0.695
     - 0.100 to 0.105
     - 470 to 595

The derate lowers the earliest time by 5% and raises the latest by 5%, as the flow's timing does.
With the same derate, OpenSTA on the same routed block gives 0.639 to 0.755 ns with the slow
Liberty file (1.08 V, 125 C) and 0.269 to 0.316 ns with the fast one (1.32 V, -40 C).

The word rows run ``word_runts`` at 120 and 450 ps at ss_hot and ff_hot, which lie outside every
corner's range and are kept as margin, ``word_runts_slow_decoder`` at 470 and 590 ps at ss_hot and
``word_runts_fast_decoder`` at 200 and 250 ps at ff_hot. No word row runs at tt or ss_cold. The
driver latch's en-to-q delay grows with weight (50 to 98 ps apart at ss_hot). A latch with equal
delays was tried and not kept, because it raised the model's carrier DNL at ss_cold
(``doc/failures/latch_timing.rst``). With that latch the later part of the decoder's range at tt
cut the first pulse of a new word in every cell that changed, from about 325 ps as dec_delay.

Decoder-delay sweep
~~~~~~~~~~~~~~~~~~~

``make word_sweep`` runs the word steps at ss_hot and ff_hot with dec_delay every 5 ps over each
corner's range above, widened by 10% (465 to 595 ps and 195 to 255 ps), outside CI. Its deck,
``benches/word_sweep.sp``, runs the same circuit and steps as the word bench with a shorter record.
Each code is held 13 cycles (55 is held 20) instead of two words, and the first change comes 10 ns
after reset release. The target selects it through the word bench's deck entry (``-D
word_deck=word_sweep``), writes the runts of every step at every delay to
``build/word_sweep/runts.txt``, prints a one-line summary, and fails on any runt or failed run
once the table is written.

The table below sums up its one run (``make word_sweep``, extracted array, 40 runs, 95
CPU-minutes at two runs at a time), which was made with the equal-delay latch that was not kept
and with the bias before its compensation. The sweep has not been run on the landed latch. Runts are counted as the word post counts them, each
cycle's units from the gate widths against every cell's steady width, with 0.5 LSB allowed.

.. list-table:: Runts per step
   :header-rows: 1

   * - Corner, dec_delay
     - 7 to 8
     - 8 to 55
     - 55 to 56
     - 56 to 63
     - 63 to 0
   * - ss_hot, 465 to 525 ps
     - 0
     - 4
     - 0
     - 0
     - 0
   * - ss_hot, 530 to 570 ps
     - 0
     - 4
     - 0
     - 0
     - 1
   * - ss_hot, 575 to 595 ps
     - 0
     - 4
     - 0
     - 0
     - 0
   * - ff_hot, 195 to 255 ps
     - 0
     - 1
     - 0
     - 0
     - 0

With that latch, at every delay, every cell that changed did so in the same cycle. The runts at the step 8 to 55 are
its first cycles, which carry 51.6 to 54.4 units at ss_hot and 54.0 to 54.2 at ff_hot while vdd
recovers from 47 units turning on at once (``doc/failures/word_step_droop.rst``). They are the
same at every delay. The runt at the step 63 to 0 at ss_hot is the last pulse at code 63, which
is up to 0.97 units short when en reaches the drivers between about 30 ps before and 10 ps after
the rise of the pulse (``doc/failures/latch_timing.rst``). Every word row misses on the step 8
to 55 with this count (``signoff sim signoff/gumra.toml word --corner ss_hot`` and ``--corner
ff_hot``: 4 runts at ss_hot, 5 at 450 ps, and 1 at ff_hot). With the earlier count, in which a
gate was on when it peaked above 90% of vdd for 80% of the usual width, the same records give
no runt at any delay or row.
