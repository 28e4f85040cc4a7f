* mos junction areas are left at 0, so the models compute as, ad, ps and pd

.subckt gumra_drv pulse en rst_n g vdd vss weight=1

* the drawn switch-gate wire is about 8 fF a unit plus a few fF, so the gate path
* is scaled by weight plus 0.25 (set on the extracted array's drain current) to give
* every cell nearly the same gate waveform; two fingers a weight keep the drain
* junction per micron equal; 0.94 is 0.82 for the 36 um switch times 1.15, so that
* the slow-corner gates come nearer vdd and the cells' carrier weights spread less
.param scale={0.94*(weight+0.25)}

* local pulse complement for the latch
xnk pulse_b pulse vss vss sg13_lv_nmos w=1u l=0.13u
xpk pulse_b pulse vdd vdd sg13_lv_pmos w=2u l=0.13u

* en is buffered so that its arrival tracks the pulse chain over corners
xnb1 en_b en vss vss sg13_lv_nmos w=1u l=0.13u
xpb1 en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb2 en_d en_b vss vss sg13_lv_nmos w=2u l=0.13u
xpb2 en_d en_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* latch, transparent while pulse is low; en to q must settle well inside the
* low phase, because a late q cuts a conduction pulse short
xnt en_d pulse_b x vss sg13_lv_nmos w=2u l=0.13u
xpt en_d pulse x vdd sg13_lv_pmos w=2u l=0.13u
xn1 x_b x vss vss sg13_lv_nmos w=3u l=0.13u
xp1 x_b x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* q drives the en side of the nand, which grows with weight
xn2 q x_b vss vss sg13_lv_nmos w={1.2e-6*weight} l=0.13u
xp2 q x_b vdd vdd sg13_lv_pmos w={2.4e-6*weight} l=0.13u
* weak feedback, only has to hold x
xnf q pulse x vss sg13_lv_nmos w=0.3u l=0.13u
xpf q pulse_b x vdd sg13_lv_pmos w=0.3u l=0.13u

* nand, en input next to the output; with pulse there, the stack node charged up
* while en was low and slowed the first pulse after a word step at ss_hot
* about 8 fF of pulse input a unit, fanout near 3 into the output inverter
xne gate_b q mid vss sg13_lv_nmos w={3e-6*scale} l=0.13u ng={2*weight}
xna mid pulse vss vss sg13_lv_nmos w={3e-6*scale} l=0.13u ng={2*weight}
xpa gate_b pulse vdd vdd sg13_lv_pmos w={3e-6*scale} l=0.13u ng={2*weight}
* only holds gate_b high while en is low
xpe gate_b q vdd vdd sg13_lv_pmos w={0.6e-6*scale} l=0.13u ng={2*weight}

* switch-gate inverter, about 80 fF of switch gate and wire a unit
* the pmos sets the turn-on edge, which the cell current follows only near the
* top of the swing; the nmos sets the turn-off edge and with it the conduction
xno g gate_b vss vss sg13_lv_nmos w={6e-6*scale} l=0.13u ng={2*weight}
xpo g gate_b vdd vdd sg13_lv_pmos w={16e-6*scale} l=0.13u ng={4*weight}

* decoupling, 7.8 pF a unit against the 1 nH vdd bond wire, because a word step that
* turns on most cells pulls vdd down while the first gate pulses rise
xdec vdd vss cap_cmim w=36u l=36u m={4*weight}

* bleeder, on while the cell is off and rst_n is high, so that a word step hardly changes
* the vdd current; it draws more than the drivers' own change, because the array's current
* step through the vss bond wire also pulls vdd down against vss (about 36 mA at code 0 at tt)
* rst_n keeps it off in reset, where every enable is low

* nor of q and the inverted rst_n
xnr rst_b rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xpr rst_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xnq bleed_on q vss vss sg13_lv_nmos w={0.5e-6*weight} l=0.13u
xnqr bleed_on rst_b vss vss sg13_lv_nmos w={0.5e-6*weight} l=0.13u
xpq bleed_q q vdd vdd sg13_lv_pmos w={2e-6*weight} l=0.13u
xpqr bleed_on rst_b bleed_q vdd sg13_lv_pmos w={2e-6*weight} l=0.13u

xnbl bleed bleed_on vss vss sg13_lv_nmos w={4e-6*weight} l=0.13u ng={weight}
xrbl vdd bleed vss rppd w=1u l=7.2u m={weight}

* damper, 7.8 pF a unit through about 100 ohm a unit
xcdamp vdd damp cap_cmim w=36u l=36u m={4*weight}
xrdamp damp vss vss rppd w=2u l=0.5u m={weight}

.ends gumra_drv
