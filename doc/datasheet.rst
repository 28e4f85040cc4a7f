Gumra datasheet
===============

Gumra is a 6-bit digital polar power amplifier for 2.0 GHz in IHP SG13G2. The amplitude word turns
on switched current-source cells of 1, 2 and 4 units and seven cells of 8 units, 63 units in all.
Each unit is a thick-oxide cascode over a switch and a current source, and conducts for a pulse of
about a quarter of the carrier period that a pulse generator forms from quadrature clocks. The
drain drives an L-match with a series trap at 2f0 into 50 ohm. The phase of the carrier is the
phase of the clocks, which the IP takes as given, and the bias, not the supply, sets the current.

The figures below are from the extracted array (gumra_array drawn in Magic, capacitance only)
inside the schematics of the other blocks, unless a row says model. The IP is not signed off: the
sign-off run ends in SIGNOFF OPEN, and the limits that are missed are listed under Limitations.

.. code-block:: text

    clk_i, clk_q --> gumra_pulse --pulse--+
        rst_n ----------'                 v
    code[5:0] --> gumra_dec --en[9:0]--> gumra_drv x10 --g[9:0]--> gumra_array --drain--> gumra_match --> rfout
    clk_w, rst_n -'                                                  ^     ^                 ^
                                        iref --> gumra_bias --vbn, vcg     vss              vcasc (choke)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Use
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - bias, pulse generator, drivers, decoder
   * - vcasc
     - supply
     - 1.62 to 1.98 V
     - drain feed through the choke, cascode gate bias
   * - vss
     - ground
     - 0 V
     -
   * - clk_i, clk_q
     - input
     - vdd logic, 2.0 GHz, 50%
     - quadrature carrier clocks, clk_q lagging by 90 degrees
   * - clk_w
     - input
     - vdd logic, 250 MHz
     - word clock, rising 165 ps after clk_i in the benches
   * - rst_n
     - input
     - vdd logic
     - asynchronous reset, every cell off
   * - code[5:0]
     - input
     - vdd logic
     - amplitude word, taken on the rising edge of clk_w
   * - iref
     - input
     - 100 uA into the pin
     - bias reference current
   * - rfout
     - output
     - 50 ohm
     - carrier

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.08 to 1.32 V
   * - vcasc
     - 1.62 to 1.98 V, and never above 1.98 V: the drain swings to nearly twice vcasc and the
       cascode is rated 3.3 V
   * - Temperature
     - -20 to 85 C
   * - iref
     - 100 uA (figures at 90 and 110 uA are given below)
   * - Carrier
     - 2.0 GHz; the drain stays within its limits from 1.8 to 2.2 GHz at tt
   * - Load
     - 50 ohm at rfout
   * - Supplies and vss
     - bonded as in the benches: 1 nH and 0.1 ohm on vdd and vcasc, four vss bonds (0.25 nH)

The word is registered on the rising edge of clk_w and reaches the carrier one word (eight carrier
cycles) later. The code pins must settle 0.1 to 2.0 ns after the clk_w edge, as the decoder's
constraints assume. rst_n clears every cell at once and gates the pulse generator. It must be low
before the carrier clocks stop, because clocks stopped high with rst_n high leave every latched
cell conducting DC. After rst_n rises, the drivers' bleeders turn on and ring vdd for about 10 ns,
so the first word change should come at least 10 ns after reset release.

Results
-------

RESULTS_TABLE

Back-off
--------

BACKOFF_TEXT

.. image:: datasheet_curves.png

Output power, efficiency and phase against code. The points are the stepped transient (tx bench),
the dotted lines the model over every code (evm bench), both from the run named above.

.. image:: datasheet_drain.png

Drain, switch gate of cell 9 and load voltage at code 63, tt, over the last two carrier cycles of
the stepped transient.

Reference current
-----------------

IREF_TEXT

Model, noise and EVM
--------------------

MODEL_TEXT

Decoder
-------

The decoder's testbench and reset test, its flow and its slacks are described in
``doc/decoder.rst``. The transistor benches run its synthesised netlist through d_cosim.

Layout
------

.. image:: gumra_array_layout.png

The drawn core (``make plot``), an 8 by 8 grid of unit slices with a dummy ring. It passes its own
configuration, ``signoff/gumra_array.toml``: no DRC error in KLayout's deck, an LVS match in
netgen, and its full-scale current within 10% of 63 units.

Limitations
-----------

LIMITS_TEXT
