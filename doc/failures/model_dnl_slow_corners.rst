Carrier DNL of the model at the slow corners
============================================

The model_dnl bench fits each mismatch sample's cells from their own switch gates and their own DC
gate sweeps. In the CI run of 6fe1f49 (extracted array, 30 fixed-seed samples a corner), the worst
carrier DNL was 0.470 LSB at tt, 0.554 at ss_cold, 0.550 at ss_hot and 0.380 at ff_hot. Three of
the 120 samples are above the 0.5 LSB limit, two at ss_cold and one at ss_hot. The DC DNL of the
same samples stays within 0.43 LSB.

At the slow corners the switch gates peak at about 1.0 V, and the cells turn on near the top of the
gate swing. The conduction of a cell then depends on its driver's gate amplitude and its switch's
threshold as much as on its current source. In ss_cold sample 18, the quasi-static fundamental per
unit ranged from 0.66 to 0.74 mA across the ten cells, against a DC spread of 1.58 to 1.67 mA a
unit (scratch reading of that sample's records in the CI run folder).

This is the cause of the missed conduction_mismatch row, and it has the same fix: a wider gate pulse
at the slow corners. No attempt at it was made with the model. The row stands in
``signoff/pending``.

After the switch was narrowed to 36 um and the drivers scaled by 0.82, the CI run of commit 03fe509
gave 0.426 LSB at tt, 0.515 at ss_cold, 0.523 at ss_hot and 0.359 at ff_hot, with sample 18 the
worst at every corner and 2 of the 120 samples above the limit. The worst DC DNL is 0.419 LSB.

The model was checked against the transistors in ss_hot sample 18. Its own cells deck, with every
rail ideal and the drain held at vcasc, was run with the cells of codes 7, 8 and 63 on, from a
scratch copy of that sample's run folder in the CI run of commit 00fcf31 (extracted array; the copy
and its script are not committed). The
transistors gave a DNL of 0.503 LSB at code 8 against the model's 0.523, so the spread is in the
circuit and not in the fit. The seven 8-unit cells' gate peaks ranged from 0.983 to 1.014 V, and
their fundamental a unit from 0.622 to 0.686 mA in the same order. With the drivers' gate path
scaled from 0.82 to 0.94 (weight + 0.25), the same deck gave 0.445 LSB, and with 1.07 (a scale of
1.3 on the old one) 0.436 LSB. The drivers were scaled to 0.94 (``doc/output_stage.rst``).

In the first whole run with the 0.94 drivers, ss_cold sample 18 gave no value: its summed
quasi-static current had an 11th harmonic at 0.04% of its dc value, under the fit's floor of 0.1%,
and the fit stopped. A harmonic above the third that sits at such a null of the pulse spectrum now
carries no response, as the harmonics above the twelfth do (``gumra/model.py``, with a test), and
that sample gives 0.473 LSB. The CI run of commit 4906dfd gives a worst carrier DNL of 0.420 LSB at
tt, 0.480 at ss_cold (sample 16), 0.487 at ss_hot and 0.356 at ff_hot (sample 18 at those three),
so the row is met in all 120 samples.

Those figures came from a bench that fitted each sample without the occupancy and the rail bounce,
while the model rows held the transistors against the model with both. Each sample now fits both
from its own runs of the cells (``doc/model.rst``). ``signoff sim signoff/gumra.toml model_dnl
--corner CORNER -j 2`` (30 samples a corner, netlists of commit ac4c136, extracted array, model)
gives the following worst carrier DNL.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole model (LSB)
     - Without the two terms (LSB)
   * - tt
     - 0.370 (sample 16)
     - 0.420 (sample 18)
   * - ss_cold
     - 0.578 (sample 16)
     - 0.480 (sample 16)
   * - ss_hot
     - 0.459 (sample 16)
     - 0.487 (sample 18)
   * - ff_hot
     - 0.308 (sample 18)
     - 0.356 (sample 18)

The row misses at ss_cold in sample 16, and only there. Its worst step is the one to code 56, where
cell 9 turns on. Taking one term at a time out of that sample's fit (a scratch script on the run
folder) gives 0.587 LSB with the bounce alone and 0.471 LSB with the occupancy alone. The bounce
raises the array's dc current as the code rises, so the carrier grows faster toward full scale and
the steps near the top are larger against the end-point LSB. Cell 9 of that sample was already
0.48 LSB large from mismatch at the slow corner, for the reason above. The fix is the one above, a
wider gate pulse at the slow corners, or else less rail bounce at f0. Neither was attempted, and
the row stands missed at ss_cold.
