* coils are l with series r for a q of 10 at 2.0 ghz, r = 1.25664e9 * l

.subckt gumra_match drain rfout vcasc vss lchoke=0.74n lseries=2.0n

* extra drain cap, 5.7 pF on top of the array's 4.3 pF, so that z(2f0) is near 6 ohm
xcdrain drain vss cap_cmim w=61.5u l=61.5u

* choke, resonates the 10 pF drain node at f0
lchoke drain choke_r {lchoke}
rchoke choke_r vcasc {1.25664e9*lchoke}

* vcasc decoupling, 0.8 ohm at f0 because the choke current returns through it
xcdec vcasc vss cap_cmim w=50u l=50u m=27

* dc block, 60 pF
xcblock drain block cap_cmim w=50u l=50u m=16

* l-match, 50 ohm to about 17 ohm so that the drain sees 14.5 ohm with the choke loss
lseries block series_r {lseries}
rseries series_r rfout {1.25664e9*lseries}
xcshunt rfout vss cap_cmim w=38.6u l=38.6u

.ends gumra_match
