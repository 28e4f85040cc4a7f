Gumra datasheet
===============

Gumra is a 6-bit digital polar power amplifier for 2.0 GHz in IHP SG13G2. The amplitude word turns
on switched current-source cells of 1, 2 and 4 units and seven cells of 8 units, 63 units in all.
Each unit is a thick-oxide cascode over a switch and a current source, and conducts for a pulse of
about a quarter of the carrier period that a pulse generator forms from quadrature clocks. The
drain drives an L-match with a series trap at 2f0 into 50 ohm. The phase of the carrier is the
phase of the clocks, which the IP takes as given, and the bias, not the supply, sets the current.

The figures below are from the extracted array (gumra_array drawn in Magic, capacitance only)
inside the schematics of the other blocks, unless a row says model. They come from the CI run of
commit 4906dfd unless a section names another run. The IP is not signed off: the sign-off run
ends in SIGNOFF OPEN, and the limits that are missed are listed under Limitations.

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
     - 2.0 GHz; the drain stays within its limits from 1.8 to 2.2 GHz at every corner (see
       Carrier frequency)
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
commit 4906dfd: ``.ci/run`` on a clean clone, one whole ``signoff run signoff/gumra.toml`` with fixed
seeds. Power, efficiency and the drain voltages are at code 63 unless a row says otherwise. Rows
marked model come from the model fitted at that corner, and the rest from the transistors with the
extracted array. The DNL rows give the worst of 30 fixed-seed mismatch samples. The run's own
table (``spec/table.md`` in its folder) marks a row as met or missed on the schematic where its
bench also holds the kit's sg13g2_buf_1, which has no extracted layout. The array in those benches
is the extracted one.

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
     - 13.41
     - 11.45
     - 10.94
     - 13.89
     - tx
   * - Efficiency, all supplies (%)
     - at least 28
     - 21.6
     - 18.9
     - 17.3
     - 20.9
     - tx
   * - Total supply power (mW)
     - at most 110 at tt
     - 101.2
     - 73.8
     - 71.8
     - 117.2
     - tx
   * - vdd / vcasc power (mW)
     -
     - 29.6 / 71.7
     - 21.7 / 52.0
     - 21.4 / 50.4
     - 38.4 / 78.7
     - tx
   * - AM-PM, codes 8 to 63 (deg)
     - at most 12
     - 3.20
     - 7.32
     - 6.27
     - 2.27
     - tx
   * - Drain minimum while conducting (V)
     - at least 0.48
     - 0.734
     - 0.729
     - 0.779
     - 0.800
     - tx
   * - Drain peak (V)
     - at most 3.3
     - 2.75
     - 2.43
     - 2.38
     - 3.02
     - tx
   * - Drain fundamental at f0, amplitude (V)
     -
     - 1.02
     - 0.771
     - 0.727
     - 1.13
     - tx
   * - Array fundamental in phase with the drain (mA)
     -
     - 57.3
     - 47.7
     - 44.9
     - 58.3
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
     - 0.25
     - 0.07
     - 0.10
     - 0.26
     - step
   * - Drain minimum / peak after the step (V)
     - 0.48 / 3.3
     - 0.621 / 2.80
     - 0.625 / 2.48
     - 0.663 / 2.43
     - 0.722 / 3.05
     - step
   * - Carrier change for a 10 mV vdd step at code 63 (LSB a mV, stretch)
     - at most 0.037
     -
     - 0.082
     -
     -
     - vstep
   * - Ripple sideband, 50 mV at 50 MHz on vcasc (dBc)
     - at most -40
     - -49.7
     - -47.1
     - -47.3
     - -51.6
     - ripple
   * - Worst DC DNL over 30 samples (LSB)
     - at most 0.5
     - 0.365
     - 0.419
     - 0.276
     - 0.261
     - dnl
   * - Full-scale spread, 1 sigma / mean
     - at most 0.03
     - 0.024
     - 0.026
     - 0.019
     - 0.020
     - dnl
   * - Worst carrier DNL over 30 samples (LSB, model)
     - at most 0.5
     - 0.420
     - 0.480
     - 0.487
     - 0.356
     - model_dnl
   * - Model against transistors, power (dB)
     - at most 0.5
     - 0.43
     - 0.28
     - 0.26
     - 0.39
     - model
   * - Model against transistors, phase (deg)
     - at most 3
     - 1.35
     - 1.22
     - 0.98
     - 1.89
     - model
   * - EVM, 16-QAM polar record (dB, model, stretch)
     - at most -25
     - -37.5
     - -33.6
     - -35.7
     - -40.5
     - evm
   * - Conduction, lowest to highest over the weights (%)
     - 24 to 26
     - 31.6 to 34.9
     - 23.7 to 25.7
     - 24.2 to 28.0
     - 29.2 to 31.9
     - pulse
   * - Unit I(f0)/Idc, worst weight
     - at least 1.7
     - 1.39
     - 1.45
     - 1.39
     - 1.40
     - pulse
   * - Drain load at f0 (ohm)
     -
     - 17.9 - j0.7
     - 16.4 - j1.2
     - 16.3 - j1.1
     - 19.5 + j0.3
     - match
   * - Drain impedance at 2f0 / 3f0 (ohm)
     - 3f0 at most 15
     - 1.9 / 9.6
     - 5.0 / 9.2
     - 5.0 / 9.2
     - 3.8 / 10.4
     - match
   * - Match and choke loss (dB)
     - at most 1.2
     - 1.267
     - 1.268
     - 1.268
     - 1.285
     - match
   * - Runt pulses at word changes, decoder at 120 and 450 ps
     - none
     -
     -
     - 0
     - 0
     - word
   * - Runt pulses at word changes, decoder at its own times (ss_hot 550 and 700 ps, ff_hot 230 and 300 ps)
     - none
     -
     -
     - 0
     - 0
     - word
   * - Array current in reset, clocks stopped high (mA)
     - at most 0.1
     - 0.032
     -
     - 0.049
     - 0.036
     - reset
   * - Switch drop at full current (V)
     - at most 0.08
     -
     -
     - 0.073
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
resistor, capacitor and HBT corners at ss and ff. The crossed corners of ``make crossed`` are
given in ``doc/crossed_corners.rst``.

Carrier frequency
~~~~~~~~~~~~~~~~~

The bw bench steps the carrier from 1.8 to 2.2 GHz at code 63. CI runs it at tt (the column below
is from the CI run named under Results) and ``make bw`` at the other corners (design of commit
88fa987, extracted array, 5.6 minutes on 8 cores). The drain
stays within its limits (0.48 V while conducting, 3.3 V peak) over the whole range at every corner,
the closest being 0.620 V at ss_cold and 3.10 V at ff_hot, both at 1.8 GHz. At the slow corners the
output power falls steeply above 2.0 GHz (6.4 dB at 2.2 GHz at ss_cold), and the 1 dB bandwidth is
212 MHz at ss_cold and 201 MHz at ss_hot. These runs do not separate the shorter pulse, whose slow
edges take a larger part of it, from the match's shift at the wcs MIM corner.

.. list-table:: Output power (dBm), drain minimum / peak (V)
   :header-rows: 1

   * - Carrier
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1.8 GHz
     - 13.10, 0.710 / 2.79
     - 12.25, 0.620 / 2.48
     - 11.92, 0.665 / 2.44
     - 13.29, 0.797 / 3.10
   * - 1.9 GHz
     - 13.34, 0.716 / 2.76
     - 12.07, 0.671 / 2.44
     - 11.67, 0.718 / 2.40
     - 13.69, 0.783 / 3.06
   * - 2.0 GHz
     - 13.38, 0.734 / 2.74
     - 11.43, 0.731 / 2.43
     - 10.93, 0.780 / 2.39
     - 13.88, 0.796 / 3.01
   * - 2.1 GHz
     - 13.33, 0.733 / 2.74
     - 9.92, 0.761 / 2.46
     - 9.30, 0.820 / 2.40
     - 13.94, 0.839 / 3.00
   * - 2.2 GHz
     - 13.26, 0.643 / 2.83
     - 5.01, 0.814 / 2.32
     - 4.75, 0.848 / 2.30
     - 13.91, 0.879 / 3.03
   * - 1 dB bandwidth (MHz)
     - 400
     - 212
     - 201
     - 400

Efficiency budget
-----------------

Efficiency at code 63 is the product of the drain efficiency, the match's share of the drain's
fundamental power and the vcasc share of the supply power. The drain efficiency is half of V1/vcasc
times the array's I(f0)/Idc times the power factor, with I(f0) the part of the array's drain current
in phase with the drain. The tx bench prints each factor, and the figures are from the CI run named
under Results.

.. list-table::
   :header-rows: 1

   * - Factor (tx bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Array I(f0)/Idc
     - 1.44
     - 1.49
     - 1.45
     - 1.46
   * - V1/vcasc
     - 0.565
     - 0.476
     - 0.449
     - 0.573
   * - Drain efficiency (%)
     - 40.6
     - 35.3
     - 32.4
     - 42.0
   * - Match and choke loss in the transient (dB)
     - 1.24
     - 1.19
     - 1.19
     - 1.30
   * - vdd share of the supply power (%)
     - 29.2
     - 29.4
     - 29.8
     - 32.8
   * - Efficiency (%)
     - 21.6
     - 18.9
     - 17.3
     - 20.9

At ss_hot, 28% with the drain swing at its limit (V1/vcasc near 0.55), 1.2 dB of loss and a 30%
vdd share needs an array I(f0)/Idc of about 1.9 (``doc/failures/efficiency_attempts.rst``).

Pulse and drive
---------------

The pulse bench runs the pulse generator and the ten drivers from their own vdd branch, with every
cell enabled, each driver loaded by its cell of the extracted array and the drains held at vcasc.
The net's width is the share of the period that the pulse net spends above half vdd. A cell's
conduction is the share that its drain current spends above half its height, and the table gives
it in points of the period against the net. The vdd power is that of the pulse generator and all
ten drivers, divided by the 63 units. The figures are from the CI run named under Results.

.. list-table::
   :header-rows: 1

   * - Figure (pulse bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Pulse net above half vdd (% of the period)
     - 31.1
     - 32.7
     - 32.5
     - 28.7
   * - Conduction against the net, weight 1 (points)
     - +3.8
     - -7.0
     - -4.5
     - +2.9
   * - Conduction against the net, weight 2 (points)
     - +1.0
     - -9.0
     - -8.2
     - +3.2
   * - Conduction against the net, weight 4 (points)
     - +0.6
     - -8.2
     - -7.4
     - +1.4
   * - Conduction against the net, weight 8 (points)
     - +0.5
     - -8.1
     - -7.3
     - +0.5
   * - vdd power of the pulse generator and drivers (uW a unit)
     - 392
     - 294
     - 290
     - 505

At the slow corners every cell conducts 4.5 to 9.0 points less than the net is wide, because the
switch turns on near the top of its gate swing. At tt and ff_hot the weight-1 cell conducts 2.9 to
3.8 points longer than the net.

Back-off
--------

The carrier follows the code with the AM-PM shown below, which is largest at the slow corners, where
the rail bounce moves the pulse edges most. Supply power at back-off is set by the drivers' bleeders,
which hold the vdd current nearly constant across word steps so that vdd does not ring. vdd power is
therefore highest at low codes. At tt it is 48.8 mW at code 8 against 29.6 mW at code 63, while the
vcasc power falls from 71.7 to 9.2 mW. Efficiency at code 32 (6 dB of back-off) is 6.0 to 7.4%.
The tables give efficiency, all supplies included, and vdd power at each stepped code, from the tx
bench of the CI run named under Results (extracted array).

.. list-table:: Efficiency, all supplies (%)
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 8
     - 0.6
     - 0.5
     - 0.5
     - 0.5
   * - 16
     - 2.2
     - 1.8
     - 1.8
     - 2.0
   * - 24
     - 4.5
     - 3.8
     - 3.7
     - 4.2
   * - 32
     - 7.4
     - 6.3
     - 6.0
     - 7.0
   * - 40
     - 10.7
     - 9.2
     - 8.6
     - 10.2
   * - 48
     - 14.4
     - 12.4
     - 11.5
     - 13.8
   * - 56
     - 18.2
     - 15.8
     - 14.6
     - 17.6
   * - 63
     - 21.6
     - 18.9
     - 17.3
     - 20.9

.. list-table:: vdd power (mW)
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 8
     - 48.8
     - 35.0
     - 34.2
     - 65.3
   * - 16
     - 45.2
     - 33.3
     - 32.5
     - 59.1
   * - 24
     - 42.0
     - 31.1
     - 30.4
     - 54.9
   * - 32
     - 39.4
     - 29.1
     - 28.5
     - 51.5
   * - 40
     - 36.7
     - 27.2
     - 26.6
     - 48.0
   * - 48
     - 34.2
     - 25.3
     - 24.8
     - 44.6
   * - 56
     - 31.6
     - 23.4
     - 23.0
     - 41.2
   * - 63
     - 29.5
     - 21.7
     - 21.3
     - 38.4

.. image:: datasheet_curves.png

Output power, efficiency, vdd power and phase against code. The points are the stepped transient
(tx bench, extracted array), the dotted lines the model over every code (evm bench), both from the
run named under Results. ``make plots`` draws this plot and the next from the records of a whole sign-off
run.

.. image:: datasheet_drain.png

Drain, switch gate of cell 9 and load voltage at code 63, tt, over the last two carrier cycles of
the stepped transient.

Reference current
-----------------

Output power and swing scale with iref. ``make iref`` runs the tx and step benches at ss_cold and
ff_hot with iref_dc at 90 and 110 uA. The figures are from that target on the design of commit
88fa987 (extracted array), and the run took 8.8 minutes on 8 cores (27.7 CPU-minutes).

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
     - 10.58
     - 16.6
     - 68.9
     - 0.814 / 2.35
     - 6.44
     - 0.13
     - 0.701 / 2.41
   * - ss_cold, 110 uA
     - 12.22
     - 21.2
     - 78.4
     - 0.651 / 2.50
     - 8.29
     - 0.18
     - 0.562 / 2.55
   * - ff_hot, 90 uA
     - 13.03
     - 18.3
     - 110.1
     - 0.905 / 2.91
     - 1.89
     - 0.22
     - 0.827 / 2.94
   * - ff_hot, 110 uA
     - 14.64
     - 23.4
     - 124.1
     - 0.705 / 3.12
     - 2.94
     - 0.32
     - 0.637 / 3.15

The drain limits (0.48 V while conducting, 3.3 V peak) and the settling hold at all four points.
Output power misses 13 dBm at ss_cold at both currents, and efficiency misses 28% at every point,
as at nominal iref. The supply row of 110 mW holds at tt only, but ``signoff sim`` judges every row
of a bench at the corner that it runs, so it prints that row as missed at ff_hot. The target fails
on these misses once both corners have run, as it is meant to. At ss_cold the extra 10% of current is worth 4.6 points of efficiency, because the
drain there has swing to spare (``doc/failures/load_at_limits.rst``).

Model, noise and EVM
--------------------

The model (``doc/model.rst``) is fitted at each corner from block simulations of the same run and
solved by harmonic balance. It carries the figures below, from the CI run named under Results, with
the cells of the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Ripple sideband, 50 mV at 50 MHz on vcasc, drain path only (dBc)
     - -51.7
     - -59.7
     - -56.5
     - -49.2
   * - Carrier DNL without mismatch (LSB)
     - 0.072
     - 0.129
     - 0.095
     - 0.038
   * - Noise at 1 MHz offset, estimate (dBc/Hz)
     - -144.9
     - -145.0
     - -145.3
     - -145.2
   * - Noise at 10 MHz offset, estimate (dBc/Hz)
     - -158.4
     - -159.0
     - -160.6
     - -158.4
   * - Noise at 10 MHz offset, estimate (dBm/Hz)
     - -144.6
     - -147.3
     - -149.4
     - -144.1

The noise is an estimate from ``.noise`` of the array and bias with the switches held on, shaped
by the cells' switching function, because ngspice has no periodic noise analysis. It leaves out the
drivers, the pulse generator and the clocks. Near the carrier it is set by the bias filters, whose
corner lies near 20 MHz.

The EVM record is 16-QAM at 25 Msymbol/s with raised-cosine shaping (roll-off 0.35), 400 symbols
from a fixed seed, ten words a symbol. The envelope is rounded to the 64 codes, the phase path is
ideal and no predistortion is applied. The 6-bit quantization alone gives -45.9 dB, so the AM-PM of
the stage sets the EVM, worst at ss_cold (-33.6 dB).

Decoder
-------

The decoder's testbench and reset test, its flow and its slacks are described in
``doc/decoder.rst``. The transistor benches run its RTL through d_cosim, and ``make syn`` checks the
flow's synthesised netlist against the RTL.

Layout
------

.. image:: gumra_array_layout.png

The drawn core (``make plot``), an 8 by 8 grid of unit slices with a dummy ring, with the 36 um
switch. In the CI run
of commit 4906dfd the core passes its own configuration, ``signoff/gumra_array.toml``: no DRC error
in KLayout's deck, an LVS match in netgen, and a full-scale current of 104.6 mA at tt, 99.4 mA at
ss_cold and 110.8 mA at ff_hot (extracted array), within 92 to 113 mA (63 units of 1.63 mA, +-10%).

Limitations
-----------

The IP misses these rows of the specification, each standing in ``signoff/pending`` with its cause:

- Output power (10.94 dBm at ss_hot) and efficiency (17.3 to 21.6%). The array's I(f0)/Idc is 1.44
  to 1.49 against about 1.9 that 28% at ss_hot needs with the drain swing at its limit, and the
  slow corners use only part of their swing, because the array's fundamental is 1.30 times larger
  at ff_hot than at ss_hot and one load must keep the crossing ff_hot_low inside the drain limits.
  The factor table and the attempts are in ``doc/failures/efficiency_attempts.rst``,
  ``doc/failures/load_at_limits.rst`` and ``doc/failures/unit_probe.rst``.
- The four conduction rows (23.7 to 34.9% against 24 to 26%, a spread across the weights of 8.1
  to 14.7% and up to 18.1% under mismatch against 0.5%) and the unit's I(f0)/Idc (1.39 at ss_hot
  against 1.7), for the same open-loop pulse path (``doc/failures/conduction_attempts.rst``).
- Match and choke loss of 1.267 to 1.285 dB against 1.2 dB. The trap networks that meet it cost
  drain headroom (``doc/failures/load_at_limits.rst``).

The sign-off run also stays open on one fault entry. pulse_no_inverter cannot show a catch,
because conduction_high fails without the fault, and pulse_no_inverter_reset catches the same
patch. The project's stretch row on vdd sensitivity is missed at ss_cold (0.082 LSB a mV against
0.037, vstep bench, extracted array). Stretch rows do not hold sign-off open, and the drivers'
bleeders are kept until that figure is about ten times lower.

The matching network is not drawn, and its trap loop assumes 0.1 nH of lead and return. The decoder
benches run the RTL, not the synthesised netlist (``doc/failures/decoder_gate_level.rst``).
