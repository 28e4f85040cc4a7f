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
     - 2.0 GHz; the drain stays within its limits from 1.8 to 2.2 GHz at tt (bw bench, under
       Results)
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

The table gives every row of the specification and the project's own rows, from the CI run of
commit 6fe1f49: ``.ci/run`` on a clean clone, one whole ``signoff run signoff/gumra.toml`` with fixed
seeds. Power, efficiency and the drain voltages are at code 63 unless a row says otherwise. Rows
marked model come from the model fitted at that corner, and the rest from the transistors with the
extracted array. The DNL rows give the worst of 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Bench
   * - Output power at code 63 (dBm)
     - at least 13
     - 13.47
     - 11.26
     - 10.76
     - 14.02
     - tx
   * - Efficiency, all supplies (%)
     - at least 28
     - 21.1
     - 17.9
     - 16.3
     - 20.5
     - tx
   * - Total supply power (mW)
     - at most 110 at tt
     - 105.7
     - 74.8
     - 72.9
     - 123.0
     - tx
   * - vdd / vcasc power (mW)
     -
     - 32.5 / 73.1
     - 23.5 / 51.3
     - 23.0 / 49.9
     - 42.3 / 80.7
     - tx
   * - AM-PM, codes 8 to 63 (deg)
     - at most 12
     - 3.70
     - 7.18
     - 6.03
     - 2.53
     - tx
   * - Drain minimum while conducting (V)
     - at least 0.48
     - 0.744
     - 0.748
     - 0.792
     - 0.770
     - tx
   * - Drain peak (V)
     - at most 3.3
     - 2.74
     - 2.42
     - 2.38
     - 3.02
     - tx
   * - Rising steps over codes 8 to 63
     - at least 7
     - 7
     - 7
     - 7
     - 7
     - tx
   * - Settling in the first word after a 0 to 63 or 63 to 0 step (LSB)
     - at most 0.5
     - 0.26
     - 0.18
     - 0.25
     - 0.29
     - step
   * - Drain minimum / peak after the step (V)
     - 0.48 / 3.3
     - 0.631 / 2.79
     - 0.649 / 2.46
     - 0.676 / 2.42
     - 0.699 / 3.05
     - step
   * - Ripple sideband, 50 mV at 50 MHz on vcasc (dBc)
     - at most -40
     - -49.8
     - -46.9
     - -47.0
     - -51.2
     - ripple
   * - Worst DC DNL over 30 samples (LSB)
     - at most 0.5
     - 0.367
     - 0.426
     - 0.283
     - 0.263
     - dnl
   * - Full-scale spread, 1 sigma / mean
     - at most 0.03
     - 0.024
     - 0.027
     - 0.020
     - 0.020
     - dnl
   * - Worst carrier DNL over 30 samples (LSB, model)
     - at most 0.5
     - 0.470
     - 0.554
     - 0.550
     - 0.380
     - model_dnl
   * - Model against transistors, power (dB)
     - at most 0.5
     - 0.45
     - 0.22
     - 0.22
     - 0.39
     - model
   * - Model against transistors, phase (deg)
     - at most 3
     - 1.49
     - 1.27
     - 0.99
     - 2.04
     - model
   * - EVM, 16-QAM polar record (dB, model, stretch)
     - at most -25
     - -37.1
     - -34.4
     - -36.6
     - -39.9
     - evm
   * - Conduction, lowest to highest weight (%)
     - 24 to 26
     - 31.4 to 35.0
     - 23.6 to 25.5
     - 24.3 to 29.0
     - 27.4 to 32.6
     - pulse
   * - Unit I(f0)/Idc, worst weight
     - at least 1.7
     - 1.38
     - 1.44
     - 1.37
     - 1.39
     - pulse
   * - Drain load at f0 (ohm)
     -
     - 17.9 - j0.8
     - 16.4 - j1.2
     - 16.3 - j1.2
     - 19.5 + j0.3
     - match
   * - Drain impedance at 2f0 / 3f0 (ohm)
     - 3f0 at most 15
     - 1.9 / 9.6
     - 5.0 / 9.1
     - 5.0 / 9.2
     - 3.8 / 10.3
     - match
   * - Match and choke loss (dB)
     - at most 1.2
     - 1.267
     - 1.268
     - 1.268
     - 1.285
     - match
   * - Runt pulses at word changes
     - none
     -
     -
     - 0
     - 0
     - word
   * - Array current in reset, clocks stopped high (mA)
     - at most 0.1
     - 0.034
     -
     - 0.052
     - 0.039
     - reset
   * - Switch drop at full current (V)
     - at most 0.08
     -
     -
     - 0.059
     -
     - unit
   * - 1 dB bandwidth (MHz, stretch)
     - at least 150
     - 400
     -
     -
     -
     - bw

The corners are those of the specification: tt (1.2 V, 1.8 V, 25 C), ss_cold (1.08 V, 1.62 V,
-20 C), ss_hot (1.08 V, 1.62 V, 85 C) and ff_hot (1.32 V, 1.98 V, 85 C), with the slow and fast
resistor, capacitor and HBT corners at ss and ff. At tt the carrier can move from 1.8 to 2.2 GHz
with the drain between 0.65 and 2.82 V and the power within 0.25 dB (bw bench).

Back-off
--------

The carrier follows the code with the AM-PM shown below, which is largest at the slow corners, where
the rail bounce moves the pulse edges most. Supply power at back-off is set by the drivers' bleeders,
which hold the vdd current nearly constant across word steps so that vdd does not ring. vdd power is
therefore highest at low codes. In the tx bench of the run under Results (extracted array), at tt it is 49.3 mW at code 8 against 32.5 mW at code 63, and the
vcasc power falls from 73.1 to 9.4 mW. Efficiency at code 32 (6 dB of back-off) is 5.7 to 7.3%.

.. image:: datasheet_curves.png

Output power, efficiency and phase against code. The points are the stepped transient (tx bench),
the dotted lines the model over every code (evm bench), both from the run named above. ``make
plots`` draws this plot and the next from the records of a whole sign-off run.

.. image:: datasheet_drain.png

Drain, switch gate of cell 9 and load voltage at code 63, tt, over the last two carrier cycles of
the stepped transient.

Reference current
-----------------

Output power and swing scale with iref. ``make iref`` runs the tx and step benches at ss_cold and
ff_hot with iref_dc at 90 and 110 uA. The figures are from that target run on the benches and
circuits of commit 9fc791d (extracted array).

.. list-table::
   :header-rows: 1

   * - Corner, iref
     - Output power (dBm)
     - Efficiency (%)
     - Supply power (mW)
     - Drain minimum / peak (V)
     - AM-PM (deg)
     - Step settling (LSB)
     - Drain minimum / peak after the step (V)
   * - ss_cold, 90 uA
     - 10.38
     - 15.6
     - 69.9
     - 0.831 / 2.34
     - 6.27
     - 0.08
     - 0.724 / 2.39
   * - ss_cold, 110 uA
     - 12.03
     - 20.1
     - 79.4
     - 0.671 / 2.49
     - 8.14
     - 0.35
     - 0.585 / 2.53
   * - ff_hot, 90 uA
     - 13.18
     - 18.0
     - 115.7
     - 0.877 / 2.92
     - 2.11
     - 0.24
     - 0.811 / 2.95
   * - ff_hot, 110 uA
     - 14.75
     - 22.9
     - 130.2
     - 0.678 / 3.12
     - 3.28
     - 0.36
     - 0.615 / 3.16

The drain limits (0.48 V while conducting, 3.3 V peak) and the settling hold at all four points.
Output power misses 13 dBm at ss_cold at both currents, and efficiency misses 28% at every point,
as at nominal iref. The target fails on those misses, as it is meant to, once both corners have
run.

Model, noise and EVM
--------------------

The model (``doc/model.rst``) is fitted at each corner from block simulations of the same run and
solved by harmonic balance. It carries the figures below, from the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Ripple sideband, 50 mV at 50 MHz on vcasc, drain path only (dBc)
     - -51.6
     - -59.7
     - -56.9
     - -49.0
   * - Carrier DNL without mismatch (LSB)
     - 0.076
     - 0.114
     - 0.093
     - 0.042
   * - Noise at 1 MHz offset, estimate (dBc/Hz)
     - -144.8
     - -144.9
     - -145.1
     - -145.2
   * - Noise at 10 MHz offset, estimate (dBc/Hz)
     - -158.3
     - -158.9
     - -160.3
     - -158.3
   * - Noise at 10 MHz offset, estimate (dBm/Hz)
     - -144.4
     - -147.4
     - -149.3
     - -143.9

The noise is an estimate from ``.noise`` of the array and bias with the switches held on, shaped
by the cells' switching function, because ngspice has no periodic noise analysis. It leaves out the
drivers, the pulse generator and the clocks. Near the carrier it is set by the bias filters, whose
corner lies near 20 MHz.

The EVM record is 16-QAM at 25 Msymbol/s with raised-cosine shaping (roll-off 0.35), 400 symbols
from a fixed seed, ten words a symbol. The envelope is rounded to the 64 codes, the phase path is
ideal and no predistortion is applied. The 6-bit quantization alone gives -45.9 dB, so the AM-PM of
the stage sets the EVM, worst at ss_cold (-34.4 dB).

Decoder
-------

The decoder's testbench and reset test, its flow and its slacks are described in
``doc/decoder.rst``. The transistor benches run its RTL through d_cosim, and ``make syn`` checks the
flow's synthesised netlist against the RTL.

Layout
------

.. image:: gumra_array_layout.png

The drawn core (``make plot``), an 8 by 8 grid of unit slices with a dummy ring. It passes its own
configuration, ``signoff/gumra_array.toml``: no DRC error in KLayout's deck, an LVS match in
netgen, and its full-scale current within 10% of 63 units.

Limitations
-----------

The IP misses these rows of the specification, each standing in ``signoff/pending`` with its cause:

- Output power (10.76 dBm at ss_hot) and efficiency (16.3 to 21.1%). The open-loop pulse conducts
  24 to 25% of the period at the slow corners and 31% at tt, so one load and one unit current
  cannot give 13 dBm at ss_hot while holding the total power at tt and the drain limits. Three
  attempts are recorded in ``doc/failures/efficiency_attempts.rst``.
- The conduction rows and the unit's I(f0)/Idc, for the same open-loop pulse path
  (``doc/failures/conduction_attempts.rst``).
- Carrier DNL under mismatch (model): 0.55 LSB at ss_cold and ss_hot in 3 of 120 samples. At the
  slow corners the cells turn on near the top of the gate swing, so gate and threshold mismatch
  move a cell's carrier weight by up to 6%.
- Match and choke loss of 1.27 to 1.29 dB against 1.2 dB.

The matching network is not drawn, and its trap loop assumes 0.1 nH of lead and return. The decoder
benches run the RTL, not the synthesised netlist (``doc/failures/decoder_gate_level.rst``).
