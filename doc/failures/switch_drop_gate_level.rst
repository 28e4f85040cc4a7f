Switch drop at the driver's gate level
======================================

The unit testbench read the switch drop with the switch gate held at vdd, but within the pulse
the driver does not bring the gate all the way to vdd at the slow corners. The testbench now
first runs 3 ns of the pulse generator and all ten drivers at code 63 into an array, takes the
peak of the weight-1 gate over the last two cycles, and holds the measured cell's gate there for
the DC figures. All ten drivers are kept because the pulse net's load sets its edges. They run
from an ideal vdd, because behind the 1 nH bond wire the first pulses ring vdd at about 200 MHz.
A first version of the deck ran 6 ns behind the bond wire and read 1.047 V at the top of that
ring. A 20 ns run settled at 1.028 to 1.031 V, against 1.028 V from the ideal supply after three
cycles (ss_hot, scratch copies of the deck, drivers of commit ac4c136, extracted array).

At ss_hot (extracted array) the figures are:

.. list-table::
   :header-rows: 1

   * - Case
     - Gate level (V)
     - Switch drop (V)
     - Unit current (mA)
   * - gate held at vdd (1.08 V), previous deck
     - 1.080
     - 0.0728
     - 1.586
   * - drivers of commit ac4c136
     - 1.028
     - 0.0858
     - 1.558
   * - drivers with the latch scaled by weight (``latch`` and ``pad`` parameters)
     - 1.050
     - 0.0800
     - 1.571

The first two rows come from the deck that ``signoff sim signoff/gumra.toml unit --corner ss_hot``
writes, run by ngspice with the gumra_drv of that commit, and the last from ``signoff sim`` itself.
The row ``switch_drop`` (at most 0.08 V) misses by 5.8 mV with the drivers of ac4c136 and meets it
by 0.04 mV with the scaled latch. The unit current is read with the drain at vcasc.

The switch width has not been changed. About 7% more switch width would bring the drop back under
0.08 V at 1.028 V. It adds gate load to every driver and lowers the gate level again, so the
conduction rows and this row must be rerun with it.
