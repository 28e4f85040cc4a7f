Unit current after turn-off
===========================

With the switch below the current source, the unit's drain current kept flowing for about 200 ps
after the switch gate fell. The current-source source node rose from about 0.05 V to 0.45 V and
the cascode source from 0.28 V to 0.62 V, and both drew that charge from the drain while the drain
was rising. In a scratch copy of the pulse bench (one weight-8 cell, drain held at vcasc,
schematic) 29 to 35% of the cell's charge flowed while its gate was low, and I(f0)/Idc was 1.47
at tt, 1.45 at ss_hot and 1.47 at ff_hot, against 1.80 for a 25% rectangle.

The switch now sits between the cascode and the current source. The current-source drain falls
to vss when the unit is off, so only the cascode source charges from the drain, and vbn no longer
sees the current source's gate charge (2 to 6 mV of carrier ripple on vbn instead of 16 to 19 mV).
The same scratch bench gave 1.60 at all three corners, with 17 to 22% of the charge flowing while
the gate is low. A narrower cascode (80 um) and a lower vcg were tried on the same bench and moved
the ratio by less than 0.02, so neither was kept. The switch had to grow from 32 to 44 um to hold
its 0.08 V drop at ss_hot with vdd less the current-source drop on its gate.

On the extracted array the ratio is 1.43 to 1.49, because the gates rise more slowly under the
drawn gate load and the cell current ramps through the conduction window. The project's
``unit_f0_ratio`` row (1.7) stays in ``signoff/pending``.

With the switch at 36 um the CI run of commit 03fe509 gave 1.38 to 1.45 (lowest weight) on the
extracted array, and ``signoff sim signoff/gumra.toml pulse --schematic --samples 0`` on the same
netlists gave 1.49 to 1.55 on the schematic without wire loads. The attempts at the tail
that followed are in ``unit_probe.rst``.
