Gumra datasheet
===============

Gumra is a 6-bit digital polar power amplifier for 2.0 GHz in IHP SG13G2. The amplitude word turns
on switched current-source cells of 1, 2 and 4 units and seven cells of 8 units, 63 units in all.
Each unit is a thick-oxide cascode over a switch and a current source. It conducts during a pulse
that a pulse generator forms from quadrature clocks, aimed at a quarter of the carrier period. The
drain drives an L-match with a series trap at 2f0 into 50 ohm. The phase of the carrier is the
phase of the clocks, which the IP takes as given. The bias, not the supply, sets the current, and
its replica's switch gate sits on a divider below vdd whose rsil leg lowers it when hot, so that
the array's DC current at code 63 stays within 35.7 to 39.1 mA over the four corners with the
clocks referenced to board ground (``doc/output_stage.rst``).

Every figure below comes from the CI run of commit df7a4c3 (``.ci/run`` on a clean clone) unless
a section names another run. The transistor figures use the extracted array (gumra_array drawn in
Magic, capacitance only) inside the schematics of the other blocks, and rows marked model come from
the model fitted to those simulations. The IP is not signed off. The sign-off run ends in SIGNOFF
OPEN, and every row that misses is listed under Limitations.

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
     - vdd logic, 2.0 GHz, 50%, from 100 ohm sources referenced to board ground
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
     - 1.62 to 1.98 V, never above 1.98 V, because the drain swings to nearly twice vcasc and the
       cascode is rated 3.3 V
   * - Temperature
     - -20 to 85 C
   * - iref
     - 100 uA (figures at 90 and 110 uA from an earlier run are given under Reference current)
   * - Carrier
     - 2.0 GHz (the carrier sweep from 1.8 to 2.2 GHz is given under Carrier frequency)
   * - Load
     - 50 ohm at rfout
   * - Supplies and vss
     - bonded as in the benches, with 1 nH and 0.1 ohm on vdd and vcasc and four vss bonds
       (0.25 nH)
   * - Clock reference
     - board ground, as in the benches. With the clocks referenced to the chip's own vss, the
       array current and output power are lower at every corner, and output power misses 13 dBm
       at tt.

The word is registered on the rising edge of clk_w and reaches the carrier one word (eight carrier
cycles) later. The code pins must settle 0.1 to 2.0 ns after the clk_w edge, as the decoder's
constraints assume. rst_n clears every cell at once and gates the pulse generator. It must be low
before the carrier clocks stop, because clocks stopped high with rst_n high leave every latched
cell conducting DC. In the reset bench (tt, ss_hot and ff_hot) the array draws 108.7 to 110.7 mA
in that state at code 63, and 0.032 to 0.049 mA once rst_n has been low for 9 ns. After rst_n
rises, the drivers' bleeders turn on and ring vdd for about 10 ns, so the first word change should
come at least 10 ns after reset release. After the supplies and iref rise, the bias takes
microseconds to settle while its 150 pF filters charge, and words sent before then come out low.

Results
-------

The table gives every row of the specification and the project's own rows, from the CI run of
commit df7a4c3, which ran one whole ``signoff run signoff/gumra.toml`` with fixed seeds. Power,
efficiency, the harmonics and the drain voltages are at code 63 unless a row says otherwise. Rows
marked model come from the model fitted at that corner, and the rest from the transistors with the
extracted array. The decoder rows come from Icarus on the RTL and from the stock flow. The DNL rows
give the worst of 30 fixed-seed mismatch samples, and the conduction row under mismatch the worst
of four. The run's own table (``spec/table.md`` in its folder) marks a row as met or missed on the
schematic where its bench also holds the kit's sg13g2_buf_1, which has no extracted layout. The
array in those benches is the extracted one.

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
     - 13.22
     - 12.44
     - 12.44
     - 13.39
     - tx
   * - Efficiency, all supplies (%)
     - at least 28
     - 21.0
     - 21.9
     - 21.6
     - 19.3
     - tx
   * - Efficiency at code 16 / 32, all supplies (%)
     -
     - 2.1 / 7.1
     - 2.2 / 7.5
     - 2.4 / 7.9
     - 1.8 / 6.3
     - tx
   * - Total supply power (mW)
     - at most 110 at tt
     - 100.0
     - 79.9
     - 81.0
     - 113.2
     - tx
   * - vdd / vcasc power (mW)
     -
     - 29.7 / 70.3
     - 22.1 / 57.8
     - 21.9 / 59.1
     - 38.5 / 74.7
     - tx
   * - Array DC current (mA)
     -
     - 39.1
     - 35.7
     - 36.5
     - 37.8
     - tx
   * - AM-PM, codes 8 to 63 (deg)
     - at most 12
     - 3.13
     - 8.54
     - 8.07
     - 2.14
     - tx
   * - Drain minimum while conducting (V)
     - at least 0.48
     - 0.755
     - 0.629
     - 0.630
     - 0.863
     - tx
   * - Drain peak (V)
     - at most 3.3
     - 2.73
     - 2.52
     - 2.52
     - 2.96
     - tx
   * - Drain fundamental at f0, amplitude (V)
     -
     - 0.995
     - 0.864
     - 0.864
     - 1.071
     - tx
   * - Array fundamental in phase with the drain (mA)
     -
     - 56.1
     - 53.4
     - 53.4
     - 55.0
     - tx
   * - Second / third harmonic at rfout (dBc)
     -
     - -35.6 / -46.9
     - -25.6 / -37.4
     - -25.6 / -37.5
     - -27.9 / -42.0
     - tx
   * - Rising steps over codes 8 to 63
     - at least 7
     - 7
     - 7
     - 7
     - 7
     - tx
   * - Carrier error over the last four cycles of the first word after a 0 to 63 or 63 to 0 step
       (LSB)
     - at most 0.5
     - 0.25
     - 0.32
     - 0.47
     - 0.27
     - step
   * - Drain minimum / peak after the step (V)
     - 0.48 / 3.3
     - 0.639 / 2.78
     - 0.546 / 2.57
     - 0.538 / 2.56
     - 0.778 / 2.99
     - step
   * - Carrier change for a 10 mV vdd step at code 63 (LSB a mV, stretch)
     - at most 0.037
     -
     - 0.096
     -
     -
     - vstep
   * - Ripple sideband, 50 mV at 50 MHz on vcasc (dBc)
     - at most -40
     - -50.0
     - -46.6
     - -45.8
     - -52.2
     - ripple
   * - Worst DC DNL over 30 samples (LSB)
     - at most 0.5
     - 0.313
     - 0.326
     - 0.172
     - 0.228
     - dnl
   * - Full-scale spread, 1 sigma / mean
     - at most 0.03
     - 0.023
     - 0.024
     - 0.022
     - 0.020
     - dnl
   * - Carrier DNL without mismatch (LSB, model)
     - at most 0.5
     - 0.077
     -
     -
     -
     - model_dnl
   * - Worst carrier DNL over 30 samples (LSB, model)
     - at most 0.5
     - 0.347
     - 0.619
     - 0.746
     - 0.285
     - model_dnl
   * - Model against transistors, power (dB)
     - at most 0.5
     - 0.41
     - 0.29
     - 0.28
     - 0.38
     - model
   * - Model against transistors, phase (deg)
     - at most 3
     - 1.42
     - 1.28
     - 0.90
     - 2.35
     - model
   * - EVM, 16-QAM polar record (dB, model, stretch)
     - at most -25
     - -37.5
     - -32.8
     - -34.5
     - -40.0
     - evm
   * - Conduction, lowest to highest over the weights (%)
     - 24 to 26
     - 35.0 to 35.7
     - 29.3 to 30.6
     - 29.2 to 30.8
     - 29.7 to 30.9
     - pulse
   * - Conduction spread across the weights, against its mean (%)
     - at most 0.5
     - 1.86
     - 4.39
     - 5.14
     - 3.96
     - pulse
   * - Conduction spread across the weights, worst of four mismatch samples (%)
     - at most 0.5
     - 3.81
     - 8.18
     -
     -
     - pulse
   * - Unit I(f0)/Idc, worst weight
     - at least 1.7
     - 1.28
     - 1.34
     - 1.30
     - 1.28
     - pulse
   * - Drain load at f0 (ohm)
     -
     - 18.0 - j0.7
     - 16.2 - j1.1
     - 15.7 - j1.0
     - 19.6 + j0.4
     - match
   * - Load at f0, real part, with cap wcs / typ / bcs (ohm)
     -
     - 16.5 / 18.0 / 19.5
     - 16.2 / 17.6 / 19.0
     - 15.7 / 17.0 / 18.4
     - 16.6 / 18.0 / 19.6
     - match
   * - Load spread over the MIM corners, largest over smallest less one (%)
     - at most 3
     - 18.1
     - 17.7
     - 16.8
     - 17.9
     - match
   * - Drain impedance at 2f0 / 3f0 (ohm)
     - 3f0 at most 15
     - 1.9 / 9.7
     - 5.0 / 9.1
     - 5.0 / 9.2
     - 3.8 / 10.4
     - match
   * - Match and choke loss (dB)
     - at most 1.2
     - 1.268
     - 1.268
     - 1.268
     - 1.285
     - match
   * - Runt pulses at word changes, decoder at 120 / 450 ps
     - none
     -
     -
     - 4 / 5
     - 1 / 1
     - word
   * - Runt pulses at word changes, decoder at its own times (ss_hot 470 / 590 ps, ff_hot 200 / 250 ps)
     - none
     -
     -
     - 4 / 4
     - 1 / 1
     - word
   * - Array current at code 63 with the clocks held high, before reset (mA)
     - at least 23
     - 108.7
     -
     - 110.7
     - 110.5
     - reset
   * - Array current in reset, clocks stopped high (mA)
     - at most 0.1
     - 0.032
     -
     - 0.049
     - 0.036
     - reset
   * - Switch gate level within the pulse (V)
     -
     -
     -
     - 1.017
     -
     - unit
   * - Switch drop at full current, gate at that level (V)
     - at most 0.08
     -
     -
     - 0.097
     -
     - unit
   * - 1 dB bandwidth (MHz, stretch)
     - at least 150
     - 400
     -
     -
     -
     - bw
   * - Decoder bench failures / unknown outputs after reset
     - 0 / 0
     - 0 / 0
     -
     -
     -
     - logic
   * - Decoder route violations, setup / hold slack (ns)
     - 0, at least 0
     - 0, 0.965 / 0.110
     -
     -
     -
     - flow

The earlier cycles of the first word after a step are outside the step bench's carrier-error row,
and at ss_hot they miss 0.5 LSB.

The corners are those of the specification: tt (1.2 V, 1.8 V, 25 C), ss_cold (1.08 V, 1.62 V,
-20 C), ss_hot (1.08 V, 1.62 V, 85 C) and ff_hot (1.32 V, 1.98 V, 85 C), with the slow and fast
resistor, capacitor and HBT corners at ss and ff. The decoder's slacks are the worst over the kit's
slow and fast Liberty corners with a 5% derate, at 250 MHz. The crossed corners of ``make
crossed`` are given in ``doc/crossed_corners.rst``, from a run on the design of commit df7a4c3.

Carrier frequency
~~~~~~~~~~~~~~~~~

The bw bench steps the carrier from 1.8 to 2.2 GHz at code 63 on the extracted array. CI runs it
at tt only, and the tt column below is from the CI run of commit df7a4c3. At tt the output power
stays within 0.3 dB of its value at 2.0 GHz over the whole range, and the drain comes nearest its
limits at 2.2 GHz (0.665 V while conducting, 2.80 V peak).

The other three columns are from ``make bw`` on the design of commit df7a4c3 (extracted array,
6.0 minutes on 8 cores, outside CI). The drain stays within its limits (0.48 V while conducting,
3.3 V peak) over the whole range at every corner, the closest being 0.517 V at ss_hot at 1.8 GHz
and 3.03 V at ff_hot at 1.8 GHz. At the slow corners the output power peaks below the carrier:
13.19 dBm at ss_cold and 13.35 dBm at ss_hot at 1.8 GHz, against 12.43 dBm at 2.0 GHz, and it
falls 7 dB by 2.2 GHz. The 1 dB bandwidth is 215 MHz at ss_cold and 204 MHz at ss_hot. These runs
do not separate the pulse's share of the period, which grows with its slow edges as the period
shrinks, from the match's shift at the wcs MIM corner.

.. list-table:: Output power (dBm), drain minimum / peak (V)
   :header-rows: 1

   * - Carrier
     - tt (CI, df7a4c3)
     - ss_cold (make bw)
     - ss_hot (make bw)
     - ff_hot (make bw)
   * - 1.8 GHz
     - 12.92, 0.731 / 2.77
     - 13.19, 0.523 / 2.57
     - 13.35, 0.517 / 2.58
     - 12.79, 0.860 / 3.03
   * - 1.9 GHz
     - 13.15, 0.738 / 2.74
     - 13.05, 0.569 / 2.53
     - 13.16, 0.564 / 2.54
     - 13.19, 0.853 / 3.00
   * - 2.0 GHz
     - 13.19, 0.757 / 2.72
     - 12.42, 0.629 / 2.52
     - 12.43, 0.630 / 2.52
     - 13.38, 0.866 / 2.95
   * - 2.1 GHz
     - 13.14, 0.755 / 2.72
     - 10.83, 0.670 / 2.56
     - 10.64, 0.689 / 2.54
     - 13.42, 0.900 / 2.94
   * - 2.2 GHz
     - 13.06, 0.665 / 2.80
     - 5.47, 0.768 / 2.37
     - 5.47, 0.779 / 2.36
     - 13.39, 0.946 / 2.97
   * - 1 dB bandwidth (MHz)
     - 400
     - 215
     - 204
     - 400

Efficiency budget
-----------------

Efficiency at code 63 is the product of the drain efficiency, the match's share of the drain's
fundamental power and the vcasc share of the supply power. The drain efficiency is half of V1/vcasc
times the array's I(f0)/Idc times the power factor, with I(f0) the part of the array's drain current
in phase with the drain. The tx bench prints each factor, and the figures below are from the CI run
of commit df7a4c3 (extracted array).

.. list-table::
   :header-rows: 1

   * - Factor (tx bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Array DC current (mA)
     - 39.1
     - 35.7
     - 36.5
     - 37.8
   * - Array I(f0)/Idc
     - 1.43
     - 1.50
     - 1.46
     - 1.46
   * - V1/vcasc
     - 0.553
     - 0.533
     - 0.533
     - 0.541
   * - Drain efficiency (%)
     - 39.7
     - 39.9
     - 39.0
     - 39.5
   * - Match and choke loss in the transient (dB)
     - 1.24
     - 1.19
     - 1.19
     - 1.30
   * - vdd share of the supply power (%)
     - 29.7
     - 27.7
     - 27.0
     - 34.0
   * - Efficiency (%)
     - 21.0
     - 21.9
     - 21.6
     - 19.3

With the DC current held by the bias, the drain efficiency lies within 39.0 to 39.9% at every
corner, and ff_hot is lowest in efficiency because of its larger vdd share and match loss. At
ss_hot, 28% with the drain swing at its limit (V1/vcasc near 0.55), 1.2 dB of loss and a 30% vdd
share needs an array I(f0)/Idc of about 1.9 (``doc/failures/efficiency_attempts.rst``).

Pulse and drive
---------------

The pulse bench runs the pulse generator and the ten drivers from their own vdd branch, with every
cell enabled. A reference array at code 63 with its own bias drives the match, and its gates copy
the drivers' outputs through ideal sources. Each measured cell of the extracted array has its drain
tied to a copy of that reference drain, so it sees the drain swing of operation. The net's width is
the share of the period that the pulse net spends above half vdd. A cell's conduction is the share
that its drain current spends above half its height, and the table gives it in points of the period
against the net. The vdd power is that of the pulse generator and all ten drivers, divided by the
63 units. The figures are from the CI run of commit df7a4c3.

.. list-table::
   :header-rows: 1

   * - Figure (pulse bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Pulse net above half vdd (% of the period)
     - 32.7
     - 35.5
     - 34.6
     - 29.5
   * - Conduction against the net, weight 1 (points)
     - +2.3
     - -6.2
     - -5.3
     - +0.2
   * - Conduction against the net, weight 2 (points)
     - +2.6
     - -5.5
     - -4.5
     - +0.5
   * - Conduction against the net, weight 4 (points)
     - +2.9
     - -5.0
     - -3.9
     - +1.3
   * - Conduction against the net, weight 8 (points)
     - +2.9
     - -4.8
     - -3.8
     - +1.4
   * - I(f0)/Idc, weights 1, 2, 4 and 8
     - 1.37, 1.28, 1.29, 1.33
     - 1.43, 1.34, 1.36, 1.39
     - 1.40, 1.30, 1.32, 1.36
     - 1.39, 1.28, 1.30, 1.35
   * - vdd power of the pulse generator and drivers (uW a unit)
     - 403
     - 331
     - 326
     - 497

At the slow corners every cell conducts 3.8 to 6.2 points less than the net is wide, because the
switch turns on near the top of its gate swing. At tt every weight conducts 2.3 to 2.9 points
longer than the net, and at ff_hot 0.2 to 1.4 points longer.

The unit bench runs the pulse generator and the ten drivers at code 63 into a second array and
takes the peak that the weight-1 driver's output reaches within the pulse. It then holds one unit's
switch gate at that level and reads the unit's current and each device's drop at the stack's knee,
where the drain current is 98% of its value with the drain at vcasc. CI runs it at ss_hot, where
the switch is weakest. The figures are from the CI run of commit df7a4c3.

.. list-table::
   :header-rows: 1

   * - Figure (unit bench, ss_hot)
     - Value
   * - Switch gate level within the pulse (V)
     - 1.017
   * - Unit current (mA)
     - 1.885
   * - Switch drop (V)
     - 0.097
   * - Current source drop (V)
     - 0.154
   * - Cascode drop (V)
     - 0.555
   * - Drain capacitance of the array, every switch on at the gate level (pF)
     - 4.65

Drain network
-------------

The match bench drives the drain with every switch on, so that the array shows its full drain
capacitance, and prints the drain impedance from f0 to 5f0 and the loss to the 50 ohm load. It then
repeats the load at f0 with the kit's MIM corners wcs, typ and bcs and the array at the bench's
corner. The spread is the largest real part over the smallest, less one. The slow corners run with
wcs MIMs and ff_hot with bcs, so each corner's own load is one of the three. The figures are from
the CI run of commit df7a4c3.

.. list-table::
   :header-rows: 1

   * - Figure (match bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Load at f0, real part, cap wcs (ohm)
     - 16.52
     - 16.18
     - 15.71
     - 16.59
   * - Load at f0, real part, cap typ (ohm)
     - 17.96
     - 17.55
     - 17.00
     - 18.03
   * - Load at f0, real part, cap bcs (ohm)
     - 19.51
     - 19.03
     - 18.36
     - 19.56
   * - Load spread (%)
     - 18.07
     - 17.66
     - 16.84
     - 17.88
   * - Loss, drain to 50 ohm (dB)
     - 1.268
     - 1.268
     - 1.268
     - 1.285
   * - Z(2f0) / Z(3f0) (ohm)
     - 1.9 / 9.7
     - 5.0 / 9.1
     - 5.0 / 9.2
     - 3.8 / 10.4

The load moves by 17 to 18% over the MIM corners, because the L-match's ratio is set by its shunt
MIM (``doc/output_stage.rst``, ``doc/failures/load_set_by_coils.rst``). The second harmonic at
rfout is 10 dB higher at the slow corners than at tt (-25.6 against -35.6 dBc in tx), where the
trap at wcs leaves 5.0 ohm at 2f0 against 1.9 ohm.

Back-off
--------

The carrier follows the code with the AM-PM shown below, which is largest at the slow corners, where
the rail bounce moves the pulse edges most. Supply power at back-off is set by the drivers' bleeders,
which hold the vdd current nearly constant across word steps so that vdd does not ring. vdd power is
therefore highest at low codes. At tt it is 49.0 mW at code 8 against 29.7 mW at code 63, while the
vcasc power falls from 70.3 to 9.1 mW. Efficiency is 1.8 to 2.4% at code 16 and 6.3 to 7.9% at
code 32 (6 dB of back-off). The tables give efficiency, all supplies included, and vdd power at each
stepped code, from the tx bench of the CI run of commit df7a4c3 (extracted array).

.. list-table:: Efficiency, all supplies (%)
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 8
     - 0.5
     - 0.6
     - 0.7
     - 0.5
   * - 16
     - 2.1
     - 2.2
     - 2.4
     - 1.8
   * - 24
     - 4.3
     - 4.6
     - 4.9
     - 3.8
   * - 32
     - 7.1
     - 7.5
     - 7.9
     - 6.3
   * - 40
     - 10.4
     - 10.9
     - 11.3
     - 9.3
   * - 48
     - 13.9
     - 14.6
     - 14.8
     - 12.6
   * - 56
     - 17.7
     - 18.4
     - 18.5
     - 16.1
   * - 63
     - 21.0
     - 21.9
     - 21.6
     - 19.3

.. list-table:: vdd power (mW)
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 8
     - 49.0
     - 35.2
     - 34.4
     - 65.5
   * - 16
     - 45.3
     - 33.5
     - 32.7
     - 59.3
   * - 24
     - 42.2
     - 31.3
     - 30.7
     - 55.1
   * - 32
     - 39.5
     - 29.4
     - 28.9
     - 51.7
   * - 40
     - 36.9
     - 27.5
     - 27.1
     - 48.2
   * - 48
     - 34.3
     - 25.7
     - 25.3
     - 44.8
   * - 56
     - 31.8
     - 23.8
     - 23.5
     - 41.3
   * - 63
     - 29.7
     - 22.1
     - 21.9
     - 38.5

.. image:: datasheet_curves.png

Output power, efficiency, vdd power and phase against code. The points are the stepped transient
(tx bench, extracted array) and the dotted lines the model over every code (evm bench), both from
the CI run of commit df7a4c3. ``make plots`` draws this plot and the next from the records of a
whole sign-off run.

.. image:: datasheet_drain.png

Drain, switch gate of cell 9 and load voltage at code 63, tt, over the last two carrier cycles of
the stepped transient (CI run of commit df7a4c3, extracted array).

Reference current
-----------------

Output power and swing scale with iref. ``make iref`` runs the tx and step benches at ss_cold and
ff_hot with iref_dc at 90 and 110 uA, outside CI. The figures below are from its run on the design
of commit df7a4c3 (extracted array, 7.8 minutes on 8 cores, 24 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Corner, iref
     - Array DC current (mA)
     - Output power (dBm)
     - Efficiency (%)
     - Supply power (mW)
     - Drain minimum / peak (V)
     - AM-PM (deg)
     - Step settling (LSB)
     - Drain minimum / peak after the step (V)
   * - ss_cold, 90 uA
     - 31.6
     - 11.31
     - 18.5
     - 73.1
     - 0.746 / 2.42
     - 7.13
     - 0.09
     - 0.641 / 2.47
   * - ss_cold, 110 uA
     - 39.8
     - 13.45
     - 25.4
     - 87.0
     - 0.524 / 2.62
     - 10.47
     - 0.61
     - 0.471 / 2.65
   * - ff_hot, 90 uA
     - 34.3
     - 12.49
     - 16.7
     - 106.2
     - 0.969 / 2.85
     - 1.87
     - 0.23
     - 0.885 / 2.88
   * - ff_hot, 110 uA
     - 41.2
     - 14.19
     - 21.8
     - 120.1
     - 0.764 / 3.06
     - 2.64
     - 0.31
     - 0.690 / 3.09

With iref 10% high at ss_cold the step rows miss: the carrier error over the last four cycles of the
first word after a 0 to 63 step is 0.61 LSB against 0.5, and the drain falls to 0.471 V after the
step against 0.48 V. The bias compensation leaves the slow corners at the current that step_settle
allows, so a reference 10% high takes them past it. The settled drain limits hold at all four
points. Output power misses 13 dBm with iref 10% low at both corners, and efficiency misses 28% at
every point. The supply row of 110 mW holds at tt only, but ``signoff sim`` judges every row of a
bench at the corner that it runs, so it prints that row as missed at ff_hot. The target fails on
these misses once both corners have run, as it is meant to.

Model, noise and EVM
--------------------

The model (``doc/model.rst``) is fitted at each corner from block simulations of the same run and
solved by harmonic balance. The figures below are from the CI run of commit df7a4c3, with the cells
of the extracted array (model).

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Ripple sideband, 50 mV at 50 MHz on vcasc, drain path only (dBc)
     - -52.0
     - -52.0
     - -49.5
     - -54.7
   * - Carrier DNL without mismatch (LSB)
     - 0.077
     - 0.126
     - 0.138
     - 0.045
   * - Noise at 1 MHz offset, estimate (dBc/Hz)
     - -144.8
     - -143.8
     - -143.9
     - -145.0
   * - Noise at 10 MHz offset, estimate (dBc/Hz)
     - -158.8
     - -159.8
     - -162.6
     - -158.5
   * - Noise at 10 MHz offset, estimate (dBm/Hz)
     - -145.1
     - -147.1
     - -149.8
     - -144.8

The carrier DNL under mismatch runs the whole model that the agreement rows validate, for each of
the 30 samples at each corner. Ten of the 120 samples exceed 0.5 LSB, six at ss_cold and four at
ss_hot, the worst being ss_hot sample 2 at 0.746 LSB.

The noise is an estimate from ``.noise`` of the array and bias with the switches held on, shaped
by the cells' switching function, because ngspice has no periodic noise analysis. It leaves out the
drivers, the pulse generator and the clocks. Near the carrier it is set by the bias filters, whose
corner lies near 20 MHz.

The EVM record is 16-QAM at 25 Msymbol/s with raised-cosine shaping (roll-off 0.35), 400 symbols
from a fixed seed, ten words a symbol. The envelope is rounded to the 64 codes, the phase path is
ideal and no predistortion is applied. The 6-bit quantization alone gives -45.9 dB, so the AM-PM of
the stage sets the EVM, worst at ss_cold (-32.8 dB).

Decoder
-------

The decoder's testbench and reset test, its flow and its slacks are described in
``doc/decoder.rst``. The transistor benches run its RTL through d_cosim, not the synthesised
netlist (``doc/failures/decoder_gate_level.rst``), and ``make syn`` checks the flow's synthesised
netlist against the RTL. In the CI run of commit df7a4c3 the testbench and the reset test pass in
Icarus with no failure and no unknown output, and the stock flow routes the decoder with no
violation and a worst setup and hold slack of 0.965 and 0.110 ns.

Layout
------

.. image:: gumra_array_layout.png

The drawn core (``make plot``), an 8 by 8 grid of unit slices with a dummy ring, with the 36 um
switch. In the CI run of commit df7a4c3 the core passes its own configuration,
``signoff/gumra_array.toml``, with no DRC violation in KLayout's deck, an LVS match in netgen (30
devices and 14 ports) and a full-scale current of 102.1 mA at tt, 112.0 mA at ss_cold and 103.5 mA
at ff_hot (extracted array, every switch on, biased from 100 uA), within 92 to 113 mA (63 units of
1.63 mA, +-10%). The core's area is 38545 um2.

Limitations
-----------

Every item that is not met stands in ``signoff/pending`` with its cause, and the tables below
follow it entry by entry. The figures are from the CI run of commit df7a4c3 (extracted array, model
where marked) unless an entry names another run. The first table holds the rows of the
specification and the fault entry that keep the sign-off run open.

.. list-table::
   :header-rows: 1

   * - Entry
     - Figure
     - Cause and record
   * - ``gumra:spec:pout``
     - 12.44 dBm at ss_hot and ss_cold, 13.22 at tt and 13.39 at ff_hot
     - The bias holds the array's DC current at 35.7 to 39.1 mA. At the slow corners that current
       is capped by step_settle, whose first-word error grows with it (0.47 LSB at ss_hot with the
       mirror at 5:18, against 0.61 LSB at 5:19 in ``doc/output_stage.rst``). Seven attempts are
       recorded in ``doc/failures/efficiency_attempts.rst`` and three load networks in
       ``doc/failures/load_set_by_coils.rst``.
   * - ``gumra:spec:efficiency``
     - 19.3% at ff_hot, 21.0 to 21.9% at the other corners
     - The factors that are short are the array's I(f0)/Idc (1.43 to 1.50 against about 1.9), the
       vdd share (34% at ff_hot) and the match loss in the transient (1.19 to 1.30 dB). Seven
       attempts are recorded in ``doc/failures/efficiency_attempts.rst`` and the unit probe in
       ``doc/failures/unit_probe.rst``.
   * - ``gumra:spec:dnl_model``
     - 0.746 LSB at ss_hot sample 2 and 0.619 LSB at ss_cold sample 2 (model), with 10 of the 120
       samples above 0.5 LSB, all at the slow corners
     - The samples run the whole model that the agreement rows validate. Its rail-bounce term
       raises the array's current as the code rises, which enlarges the steps near full scale
       (``doc/failures/model_dnl_slow_corners.rst``).
   * - ``gumra:spec:conduction_high``
     - 35.69% at tt (weight 4), 30.95% at ff_hot
     - The open-loop pulse net is 32.7% wide at half vdd at tt and 34.6% at ss_hot. Three attempts
       are recorded in ``doc/failures/conduction_attempts.rst``.
   * - ``gumra:spec:conduction_match``
     - 5.14% at ss_hot, 1.86% at best (tt)
     - Each weight's conduction departs from the pulse net's width by up to 1.4 points at ff_hot
       and up to 6.2 points at ss_cold (``doc/failures/conduction_attempts.rst``).
   * - ``gumra:spec:conduction_mismatch``
     - 8.18% at ss_cold sample 2, 2.19% at best (tt sample 4)
     - The nominal spread of conduction_match (1.86% at tt, 4.39% at ss_cold) exceeds the row's
       0.5% before any mismatch (``doc/failures/conduction_attempts.rst``).
   * - ``gumra:spec:unit_f0_ratio``
     - 1.278 at tt, 1.342 at best (ss_cold)
     - At ss the pulse net and each driver stage take about 100 ps from 10 to 90%, which bounds a
       25% trapezoid at 1.62 before any tail. Three attempts are recorded in
       ``doc/failures/unit_probe.rst``.
   * - ``gumra:spec:switch_drop``
     - 0.0969 V at ss_hot with the gate at the 1.017 V that the drivers reach within the pulse
     - The compensated bias raises the unit current at ss_hot to 1.89 mA, and the switch's width was
       set for 0.073 V with the gate at vdd. A 40 um switch with the drivers scaled with it lowered
       the output power (``doc/failures/efficiency_attempts.rst``, attempt 7, and
       ``doc/failures/switch_drop_gate_level.rst``).
   * - ``gumra:spec:match_loss``
     - 1.285 dB at ff_hot, 1.268 at best
     - Coils of Q = 10 resonate the 4.6 pF of the array and the trap's capacitance at f0. Networks
       under 1.2 dB cost drain headroom or output power in the transient
       (``doc/failures/load_at_limits.rst``, ``doc/failures/load_set_by_coils.rst``).
   * - ``gumra:spec:load_spread``
     - 18.07% at tt, 16.84% at best (ss_hot)
     - The low-pass L-match's ratio is set by its shunt MIM. Three networks held the spread within
       3%, and each gave less output power at the same drain headroom
       (``doc/failures/load_set_by_coils.rst``).
   * - ``gumra:spec:word_runts``
     - 4 runts at ss_hot at 120 ps and 5 at 450 ps, 1 at ff_hot at both delays
     - Every runt but one falls in the first cycles after the step 8 to 55, while vdd recovers from
       47 units turning on at once (``doc/failures/word_step_droop.rst``). The fifth at ss_hot and
       450 ps falls at the step 63 to 0. A runt is judged by each cell's width against its own
       steady width (``doc/failures/word_runts_by_charge.rst``).
   * - ``gumra:spec:word_runts_slow_decoder``
     - 4 runts at ss_hot at 470 and 590 ps
     - All fall at the step 8 to 55, during the vdd recovery (``doc/failures/word_step_droop.rst``).
   * - ``gumra:spec:word_runts_fast_decoder``
     - 1 runt at ff_hot at 200 and 250 ps
     - It falls at the step 8 to 55, during the vdd recovery (``doc/failures/word_step_droop.rst``).
   * - ``gumra:faults:pulse_no_inverter``
     - conduction_high fails without the fault (35.69% at tt)
     - The entry therefore shows no catch. Entry pulse_no_inverter_reset catches the same patch.

The second table holds the project's own open items, which do not keep the sign-off run open.

.. list-table::
   :header-rows: 1

   * - Entry
     - Figure
     - Cause and record
   * - ``conduction_follows_net``
     - Each weight's conduction against the pulse net: -4.8 to -6.2 points at ss_cold, -3.8 to
       -5.3 at ss_hot, +2.3 to +2.9 at tt and +0.2 to +1.4 at ff_hot, against 1 point
     - Where the switch turns on near the top of its gate swing, the cells conduct for less
       than the net is wide (see Pulse and drive).
   * - ``dc_current_spread``
     - 1.12 over the four corners and the five crossings, against the aim of 1.08. The CI run gives
       35.7 mA at ss_cold to 39.1 mA at tt, and ``make crossed`` gives 40.1 mA at ss_cold_high
       (``doc/crossed_corners.rst``).
     - The compensation is a divider and an rsil temperature term. The residual is cold and
       high-vdd at ss against fast and low-vdd (``doc/output_stage.rst``,
       ``doc/failures/bias_compensation.rst``).
   * - ``bias_settling``
     - Not measured in CI. At ss the bias follows vdd (0.45 V/V on vbn at ss_hot) with a pole
       near 1.2 MHz, and after reset release the full-scale current drifts up by 1.1% over about
       150 ns.
     - The replica's current source works in triode at ss. The benches' slow-corner figures
       therefore sit up to 0.9% below the bias's steady state (``doc/design_review.rst`` H3,
       ``doc/output_stage.rst``).
   * - ``latch_skew``
     - The driver latch's en-to-q delay grows with weight (50 to 98 ps apart at ss_hot). The
       model's carrier DNL without mismatch is 0.126 LSB at ss_cold in the CI run.
     - A latch with equal delays was not kept, because it raised that figure to 0.210 LSB, and
       ``make word_sweep`` has run only on that latch (``doc/failures/latch_timing.rst``).
   * - ``vdd_power``
     - 21.9 mW at ss_hot and 38.5 mW at ff_hot at code 63, against about 14 and 26
     - The drivers are scaled up to 0.94 (weight + 0.25) for the slow corners. The pulse
       generator and the driver fanout are not yet resized.
   * - ``back_off_bleeders``
     - The carrier moves 0.096 LSB a millivolt of vdd at ss_cold (stretch row vdd_sensitivity, at
       most 0.037). At tt vdd takes 49.0 mW at code 8 against 29.7 mW at code 63, and efficiency
       is 2.1% at code 16 and 7.1% at code 32.
     - The drivers' bleeders stay until the vdd sensitivity is about ten times lower.
   * - ``match_layout``
     - gumra_match is not drawn.
     - Its trap loop holds an assumed 0.1 nH of lead and return, to be re-centred on the drawn
       loop.
   * - ``crossed_corners``
     - ``make crossed`` (commit df7a4c3, outside CI) misses, besides the rows that miss at the
       locked corners, output power at ff_hot_low (12.83 dBm) and ss_hot_bcs (12.86 dBm), the drain
       minimum after a step at ss_hot_bcs (0.4788 V against 0.48) and the switch drop there
       (0.089 V). The model's agreement holds at every crossing (0.49 dB at ff_hot_low).
     - With the 18% load spread, ss_hot_bcs takes the largest swing at the lowest cascode supply
       (``doc/crossed_corners.rst``, ``doc/design_review.rst`` H1).
