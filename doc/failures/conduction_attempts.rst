Conduction over corners and weights
===================================

The rows ``conduction_low`` and ``conduction_high`` hold every weight's drain current at 25 +- 1%
of the period at half height, and ``conduction_match`` holds the weights 1, 2, 4 and 8 within
0.5% of their mean. None has been met at any corner. Each attempt below names what changed and
the ``pulse`` figures (weights 1 / 2 / 4 / 8).

Attempt 1: sizing of the open-loop pulse path
---------------------------------------------

The nand3 skew, the clock buffers, the pulse-net driver and the cell drivers were resized on
scratch copies at tt and ss_hot (schematic array). The widest changes closed the gap between the
two corners from 4.7 to 3.5 points at 10 mW more vdd power, and no sizing put both inside 24 to
26%, because the cell loses about 5 points of the gate width at tt and 9.5 at ss_hot while the
nand3 skew moves the two corners in a ratio of 1.8. The runs are listed in
``pulse_corner_trim.rst``.

Attempt 2: drivers for the drawn gate load
------------------------------------------

The output pmos of each driver became 16 um a scale unit, the nand takes en next to its output,
each driver carries 7.8 pF of decoupling a unit and the gate path is scaled by weight plus 0.25.
``signoff sim signoff/gumra.toml pulse --corner C --samples 0`` on the extracted array:

.. list-table::
   :header-rows: 1

   * - Corner
     - Conduction (%)
     - Spread (%)
   * - tt
     - 34.97 / 31.59 / 31.65 / 31.26
     - 11.5
   * - ss_cold
     - 23.38 / 21.95 / 22.90 / 22.95
     - 6.2
   * - ss_hot
     - 25.66 / 22.85 / 23.72 / 23.82
     - 11.7
   * - ff_hot
     - 32.44 / 30.22 / 28.64 / 27.26
     - 17.5

These drivers keep every word change whole at ss_hot (row ``word_runts``) and are the ones in the
netlist. In the same runs the pulse net is 31.3% wide at half vdd at tt and 32.8% at ss_cold, and
the weight-8 gates 35.4% and 34.2%, so the cell takes 4 points off the gate width at tt and 11 at
ss_cold. Note that the weight-1 gate is as wide as the weight-8 gate at tt and ff_hot while its current is
3.7 and 5.2 points wider. With the scale offset at 0 instead of 0.25 the weight-1 cell
still conducted 34.21% at tt and 32.91% at ff_hot, so its excess sits in the cell and its drawn
wiring (the weight-1 cascode source carries 15 fF of wire a unit, the weight-8 cells 25 to 27 fF)
and not in the driver.

Attempt 3: a conduction loop
----------------------------

A loop was planned that compares the mean current of a quarter-unit sense cell, driven from the
pulse net, with a quarter of the replica current, and integrates the difference on 2 pF into the
gate of a starving nmos under the first clk_q inverter. A fresh review of that plan ran it on the
schematic array (findings L1 to L7 in ``doc/design_review.rst``):

- At ss_cold the starved start edge can only narrow the pulse, and the array conducted 16.8 to
  18.6% with the loop pinned at vdd.
- At ff_hot the closed loop settled at vctl = 0.62 V with the array at 19.7 to 21.1%. The pulsed
  sense current peaks at 172 uA at ss_cold and 535 to 601 uA at ff_hot against the replica's
  400 uA, so its mean over the DC current is not the width at half height.
- At tt the loop still drifted at 36 ns (weight 8 from 28.9 to 26.8%), with a time constant near
  59 ns between 0.8 and 1.2 V.
- In 40 fixed-seed DC samples the sense cell against its reference leg moved the target width by
  0.6 to 0.9 points (one sigma).

To find a control with the range that the slow corners need, the end edge was then made the
controlled one, on scratch copies of the pulse bench with the extracted array and vctl held by a
source: the clk_i_b pull-up split into a 2 um pmos and a 40 um pmos under a 40 um pmos starved from
vctl, with the first clk_q inverter's nmos at 3.5 um. Weight-8 conduction:

.. list-table::
   :header-rows: 1

   * - vctl (V)
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 0.30
     - 23.9
     - 17.5
     - 21.4
   * - 0.55
     - 40.0
     - 41.3
     - 25.7
   * - 0.80
     - 48.2
     - 41.3
     - 39.8

This control reaches 25% at every corner, but at 95 points a volt at ss_cold, and the 25% points
lie at 0.3 to 0.55 V, under the sense cell's cascode headroom. The weight spread is unchanged by
it (26.2 / 24.7 / 22.8 / 21.4% at ff_hot and 0.3 V).

The loop was not built. Every transient bench would have to wait 60 to 70 ns for it to settle,
which doubles the CPU time of ``tx`` and ``pulse``, the mean-current sense misses the width at
half height by 2 to 5 points at ff_hot, and the weight spread of attempt 2 (3.7 points at tt, 5.2
at ff_hot) lies outside anything a shared loop can set.

Where the rows stand
--------------------

Attempt 2 is built. With the bleeders and dampers added to the drivers later
(``supply_ringing.rst``), the CI run of commit aa98d69 gave 31.4 to 35.0% at tt, 23.6 to 25.5% at
ss_cold, 24.3 to 29.1% at ss_hot and 27.4 to 32.5% at ff_hot, so the best figures are
``conduction_low`` 23.58% (ss_cold), ``conduction_high`` 34.97% (tt) and ``conduction_match``
7.9% at best (ss_cold) and 18.6% at worst (ss_hot). The three attempts show that no open-loop sizing holds 25 +- 1% over the corners,
and that a loop needs a sense that follows the width at half height and settles within the first
words after reset, which none of the attempts has found. The rows stay in ``signoff/pending``.

After the switch was narrowed to 36 um and the drivers scaled by 0.82 (CI run of commit 03fe509),
the pulse bench also prints the pulse net's width at half vdd and each weight's conduction against
it. The net is 31.1% wide at tt, 32.9% at ss_cold, 32.6% at ss_hot and 28.7% at ff_hot. The cells
conduct 31.2 to 34.9% at tt, 23.3 to 26.1% at ss_cold, 24.0 to 29.2% at ss_hot and 29.3 to 32.1%
at ff_hot, so at the slow corners every weight but weight 1 loses 7 to 10 points of the net.
``conduction_low`` is 23.27% (ss_cold), ``conduction_high`` 34.90% (tt), ``conduction_match``
9.1% at best (ff_hot) and 20.6% at worst (ss_hot), and ``conduction_mismatch`` 24.0% at ss_cold.
The probe attempts of ``unit_probe.rst`` that cut the tail narrowed the slow-corner conduction to
15 to 23%.
