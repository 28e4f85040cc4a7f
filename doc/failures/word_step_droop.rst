Weak first pulse after a large word step
========================================

On the extracted array the word bench counted 17 cut pulses at ss_hot (decoder delay 120 ps),
against none before. The switch gates of the 1, 2 and 4 unit cells peaked at 0.96 to 0.99 V
against the bench's 0.97 V (90% of vdd) and moved with the 450 MHz ring of vdd, so some cycles
fell under the line. The drawn gate load had slowed the driver's pull-up, so that the gates no
longer reached vdd within the pulse.

The output pmos of gumra_drv was raised from 8 um to 12 um a scale unit, which cut the count to
one pulse: the first cycle after the 8 to 55 step, where 47 units turn on at once and pull vdd
down by about 26 mV before the bond wire catches up. The driver decoupling was then raised from
1.9 pF to 7.8 pF a unit. Each run is ``signoff sim signoff/gumra.toml word --corner ss_hot`` on
the extracted array. The stronger pull-up widens the conduction at tt, so the unit current was
lowered to 1.87 mA to keep the total supply power at tt under 110 mW.
