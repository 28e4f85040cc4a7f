Pulse bench stopped at its first step
=====================================

To shorten CI, the pulse bench's time step was raised from 1 ps to 2 ps. In the CI run of 9fc791d,
ss_cold mismatch sample 3 then stopped at 2e-14 s with "timestep too small" on the branch of vmrest.
Every other run, and the nominal figures at tt (conduction within 0.02 points, ``signoff sim
signoff/gumra.toml pulse --corner tt``, extracted array), were unchanged. The cause is the first step
that ngspice derives from the print step.

The bench now prints every 1 ps and caps the step at 2 ps. ``signoff sim signoff/gumra.toml pulse
--corner ss_cold --samples 4`` then ran all five runs, with conduction mismatch 22.0% at worst as
before. The CI run of 6fe1f49 ran all twelve.

With the drivers scaled to 0.94 (weight + 0.25), the nominal ss_cold run stopped the same way at
1e-14 s on the branch of vmrest in the whole sign-off run of the working tree, while a scratch run
with a scale of 0.943 had passed. The deck from that run passed with a 0.5 ps print step and
with gmin at 1e-13, and failed with the step capped at 1.5 ps (scratch copies of the run folder,
ngspice alone). The print step is now 0.5 ps, which leaves the figures and the time of the run as
they were.

The CI run of commit 5edcc46 then stopped ss_cold sample 3 at its initial time point, on the same
branch, although the CI run of 4906dfd had run the same deck through. Magic writes the extracted
capacitors in another order from one extraction to the next, so the two runs solved the same
circuit with the matrix in another order, and their figures differ in the fifth digit (AM-PM
7.32037 against 7.32038 degrees at ss_cold). The deck now sets rshunt to 1e12 ohm, which gives
every node 1 pS to ground. With it, the deck of that sample from the CI run and the nominal ss_cold
deck that had stopped with a 1 ps print step both ran through, and the tt figures were unchanged
to six digits (scratch copies of the run folders, ngspice alone). The 0.5 ps print step of the
attempt before stays, because every CI run since has used it, and rshunt with the 1 ps step was
tried only on the nominal deck.
