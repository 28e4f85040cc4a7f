Runts counted by pulse width
============================

The word post counted a gate as on when it peaked above 90% of vdd for 80% of the median width,
so a pulse cut by up to 20% (about 1.3 LSB for one cycle of an 8-unit cell) passed as whole. Each
cycle is now counted in units. Every cell adds its weight times its width at half vdd over its own
steady width, taken from the settled cycles at the end of the window (new code) or at its start
(old code). A cycle is a runt when it lies more than 0.5 LSB from both the old and the new code,
or at the old code after the new one. A pulse that crosses half vdd but peaks more than 0.1 vdd
below its cell's steady peak still counts as a runt.

With this rule, ``signoff sim signoff/gumra.toml word --corner ss_hot`` (extracted array) counts
runts at every decoder delay that the ss_hot rows then named:

.. list-table::
   :header-rows: 1

   * - Decoder delay
     - Step 8 to 55
     - Step 63 to 0
     - Other steps
   * - 120 ps
     - 4
     - 0
     - 0
   * - 450 ps
     - 4
     - 1
     - 0
   * - 550 ps
     - 4
     - 1
     - 0
   * - 700 ps
     - 4
     - 0
     - 0

At the step 8 to 55, 47 units turn on at once. In the first four cycles of code 55 every cell's
pulse is 2 to 6% narrower than when settled and its gate peaks 40 to 80 mV lower. These cycles
carry 51.9 to 54.3 units. This is the weak first pulse of
``word_step_droop.rst``, which the former rule let through because the gates still peaked above
0.9 vdd. At 450 and 550 ps the last cycle of code 63 before the step to 0 starts up to 3 ps late
and is 3.5% short on the weight-1 cell and 1.4% short on the weight-8 cells (62.0 units). The
enable falls while that pulse rises, so the pulse is cut by the word change itself. The other
steps stay within 0.43 LSB of a code.

The same command also ran 230 and 300 ps, the fast decoder's times, which the rows hold only at
ff_hot. It counted 5 and 7 runts there, which include cut pulses of the binary cells at the steps
7 to 8, 55 to 56 and 56 to 63 from the latch skew between weights. These records were made with
the drivers of commit ac4c136 and read again with the post as it stands.

No change to the drivers or the supply has been made for this, so the word rows miss at ss_hot.
