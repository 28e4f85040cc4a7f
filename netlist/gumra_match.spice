* coils are l with series r for a q of 10 at 2.0 ghz, r = 1.25664e9 * l

.subckt gumra_match drain rfout vcasc vss lchoke=1.1n lseries=2.03n ltrap=1.5n

* 2f0 trap, 1.6 nH in the loop with its lead and return
ltrap drain trap_r {ltrap}
rtrap trap_r trap_l {1.25664e9*ltrap}
llead trap_l trap_c 0.1n
xctrap trap_c vss cap_cmim w=25.67u l=25.67u

* choke, resonates the array with its drawn wiring and the trap's f0 capacitance
lchoke drain choke_r {lchoke}
rchoke choke_r vcasc {1.25664e9*lchoke}

* vcasc decoupling, 0.27 ohm at f0 because the choke current returns through it and only
* 13% of that current may reach the damper
xcdec vcasc vss cap_cmim w=50u l=50u m=80
* damper, 300 pF through 2 ohm, near the bond wire's impedance against the decoupling,
* so that a word step does not ring the supply for 20 ns
xcdamp vcasc damp cap_cmim w=50u l=50u m=80
xrdamp damp vss vss rppd w=10u l=0.8u m=10

* dc block, 60 pF
xcblock drain block cap_cmim w=50u l=50u m=16

* l-match to about 17 ohm at the drain
lseries block series_r {lseries}
rseries series_r rfout {1.25664e9*lseries}
xcshunt rfout vss cap_cmim w=36.3u l=36.3u

.ends gumra_match
