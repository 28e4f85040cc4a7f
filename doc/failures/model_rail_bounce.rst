Model without the rail bounce
=============================

The first model fitted each cell's current from one run of the cells with ideal supplies and the
drain held at vcasc, and knew nothing else of the supplies. Against the stepped transient it missed
both model rows at the slow corners (``signoff sim signoff/gumra.toml model``, one corner a run,
extracted array, on the working tree before the change):

.. list-table::
   :header-rows: 1

   * - Corner
     - Power error (dB)
     - Phase error (deg)
   * - tt
     - 0.48
     - 2.86
   * - ss_cold
     - 0.64
     - 7.08
   * - ss_hot
     - 0.51
     - 5.85
   * - ff_hot
     - 0.60
     - 1.46

At ss_cold the model's carrier at code 63 was 0.64 dB low and nearly flat in phase, while the
transistors turned by 7 degrees between codes 8 and 63. Scratch ngspice decks outside the project,
at ss_cold with the extracted array, showed why: the tx deck with the code held at 63 from the
start, and the model's cells deck with the rails driven by a source. The chip rails bounce against the board ground through the bond wires, by
49 mV at f0 at code 63, nearly in phase with the array current. The clocks are driven from the
board, so the pulse generator's edges move with the bounce. The switch gate then fell 25 ps later
than in the fit and the array drew 11% more dc current. A run of the cells with every rail moved by
49 mV at that phase gave 16% more dc current and turned the carrier by 7.4 degrees, which is the
transistors' AM-PM. The bounce grows with the code, so a fit at one code with quiet rails cannot
show it.

A second, smaller term came from the shared bias. In a scratch run of the cells deck at tt with
cell 3 alone on (extracted array), a weight-8 cell carried 5% less
fundamental current than its share at code 63, so the model was 0.48 dB high at code 8.

The network deck now also gives the rail bounce per ampere of drain current (about 0.9 ohm). Two
more runs of the cells move every rail by 50 mV at f0 in quadrature and give the cells' response to
the bounce, and a third runs cell 3 alone for the change of current with the number of units on.
The harmonic balance solves the bounce together with the drain voltage. Refitted in scratch runs
of ``gumra.modelbench.fit`` and held against the stepped records of the first model runs, the errors
fell to 0.22 dB and 1.3 degrees at ss_cold, 0.22 dB and 1.0 degree at ss_hot,
and 0.40 dB and 2.1 degrees at ff_hot. ``signoff sim signoff/gumra.toml model --corner tt`` then
gave 0.45 dB and 1.5 degrees. The model_dnl bench leaves both terms out, because they bend the
carrier over many codes and not one step, and they would take three more runs of the cells in every
sample. Without mismatch they move the carrier DNL by 0.05 LSB at most, at tt (0.076 against
0.028 LSB; figures dnl_full_lsb and dnl_reduced_lsb of the model bench, CI run of 6fe1f49).
