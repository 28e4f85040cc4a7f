Array current over corners
==========================

With the replica's switch gate at vdd, the array's DC current at code 63 spread 1.34 over the four
corners and the five crossings (31.1 mA at ss_hot to 41.5 mA at ss_cold_high), because the cells
conduct a smaller share of the period where the drive is slow. The aim is 1.08. The attempts
below moved the replica's switch gate to a divider below vdd. The DC figures are from the
array's full-scale current with every switch held on (the ``array_dc`` deck at the nine corners,
ngspice on scratch decks), multiplied by the share of the period that the landed design conducted
at that corner. The transient figures are from a code-63 probe on scratch copies of the project
(``tx.sp`` with the word held at 63 from reset, 36 ns, the last eight cycles read, extracted
array). None of these copies is committed.

Attempt 1: a fixed fraction of vdd
----------------------------------

An ideal gate source swept over the nine corners gave the gate voltage at which each corner
reaches the same current. No single fraction of vdd fits: the DC estimate of the spread is 1.14
at best (0.79 vdd). At 0.80 vdd the slow cold corner takes 9% more current than the slow hot one
in that estimate, because the replica near its threshold loses more current at -20 C than the array's
drive does.

Attempt 2: a fraction of vdd that falls with temperature
--------------------------------------------------------

An rsil leg (+3100 ppm/K) in the upper arm of an rppd divider lowers the fraction when hot. The DC
estimate of the spread fell to 1.11 at about 0.78 vdd and -450 ppm/K. In the probe with the mirror
at 5:20 and the lower arm at 20 um (0.80 vdd), the DC current was 42.3 mA at tt, 38.4 mA at
ss_hot and 38.6 mA at ff_hot_low. With the lower arm at 18 um it was 42.8, 40.5, 40.1 and 39.1 mA
at tt, ss_hot, ss_cold and ff_hot_low, and at 16 um 43.5, 43.6, 43.1 and 39.9 mA. The 18 um arm
was kept.

Attempt 3: the kept divider over all nine corners
-------------------------------------------------

With the mirror at 5:18 the DC current at code 63 is 39.1 mA at tt, 35.7 mA at ss_cold, 36.5 mA at
ss_hot and 37.8 mA at ff_hot (``tx`` on a scratch copy), and 40.1, 36.0, 36.3, 36.4 and 38.9 mA at
ss_cold_high, ff_hot_low, ff_cold, ss_hot_bcs and ff_hot_wcs (probe), a spread of 1.12. What is
left is the high-vdd cold corners against the low-vdd and fast ones. A steeper vdd term than a
divider gives (a fixed drop below vdd) fitted best in the DC estimate (1.10), but its drop would
move with the resistor corner.

A term of the supply in the bias makes vbn follow vdd at ss, slowly (``doc/design_review.rst``,
H3). The spread stays in ``signoff/pending`` (dc_current_spread) with these figures.
