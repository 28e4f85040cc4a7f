Weak first pulse after a large word step
========================================

On the extracted array the word bench counted 17 cut pulses at ss_hot (decoder delay 120 ps),
against none before. The switch gates of the 1, 2 and 4 unit cells peaked at 0.96 to 0.99 V
against the bench's 0.97 V (90% of vdd) and moved with the 450 MHz ring of vdd, so some cycles
fell under the line. The drawn gate load had slowed the driver's pull-up, so that the gates no
longer reached vdd within the pulse.

These changes were run with ``signoff sim signoff/gumra.toml word --corner ss_hot`` on the
extracted array:

.. list-table::
   :header-rows: 1

   * - Change
     - Cut pulses
   * - output pmos of gumra_drv from 8 um to 10 um a scale unit
     - 2
   * - 12 um, driver decoupling from 1.9 pF to 3.9 pF a unit
     - 1
   * - 12 um, 7.8 pF a unit
     - 1
   * - 12 um, 1.9 pF a unit, en input of the nand next to its output
     - 2
   * - 16 um, 7.8 pF a unit, en input next to the output
     - 0
   * - 16 um, 15.6 pF a unit, pulse input next to the output
     - 1

The remaining cut pulse was always the first one or two cycles after the 8 to 55 step, where 47
units turn on at once. Their gates peaked 40 to 60 mV lower than in the following cycles while
vdd fell by about 30 mV. With the pulse input next to the nand output, the stack node between the
two nmos charged up while en was low and had to be discharged with the output on the first
pulse. The kept set is the fifth row. The stronger pull-up widens the conduction at tt to about
31%, so the unit current was lowered to 1.6 mA to keep the total supply power at tt under 110 mW.
