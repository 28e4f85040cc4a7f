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
The registers' clock-to-output time is the bench parameter dec_delay, which the word bench sets to
120 and 450 ps, and to the flow's own clock-to-en times at each end (0.54 to 0.71 ns at the slow
Liberty corner and 0.23 to 0.30 ns at the fast one, from clk_w at the pin with the clock tree, a
scratch query of the routed results of the CI run of commit 00fcf31 without the 5% derate), run
as 550 and 700 ps at ss_hot and 230 and 300 ps at ff_hot. Between 300 and 315 ps at ss_hot and
between 405 and 415 ps at ff_hot a word change leaves runts (``doc/design_review.rst``, F1), and
neither window is reached by the decoder at that corner. The flow's synthesised netlist was tried in its place and toggled en9 between clock
edges at ff_hot (``doc/failures/decoder_gate_level.rst``). ``make syn``, which ``make test`` runs,
still builds it with the flow's synthesis step and compares a trace of it with the RTL over every
code and a reset in Icarus, and fails if they differ.
