* as, ad, ps and pd are left at 0 so that the kit models compute the junctions

.subckt gumra_array drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg vss

* each unit stacks cascode, switch and current source; the switch sits above the
* current source so that the source node s<k> stays near vss when the unit is off,
* which keeps its charge from being drawn out of the drain after turn-off and keeps
* the current source from kicking vbn

* cell 0, 1 unit
* switch: sized by its own overdrive, 0.073 V at 1.59 mA at ss_hot
xsw0 c0 g0 s0 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=1
* current source: 17 um2 for about 1.3% unit mismatch
xcs0 s0 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=1
* cascode: minimum length; c0 charges from the drain after turn-off, so no wider than the knee needs
xcc0 drain vcg c0 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=1

* cell 1, 2 units
xsw1 c1 g1 s1 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=2
xcs1 s1 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=2
xcc1 drain vcg c1 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=2

* cell 2, 4 units
xsw2 c2 g2 s2 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=4
xcs2 s2 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=4
xcc2 drain vcg c2 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=4

* cells 3 to 9, 8 units each
xsw3 c3 g3 s3 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs3 s3 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc3 drain vcg c3 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw4 c4 g4 s4 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs4 s4 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc4 drain vcg c4 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw5 c5 g5 s5 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs5 s5 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc5 drain vcg c5 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw6 c6 g6 s6 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs6 s6 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc6 drain vcg c6 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw7 c7 g7 s7 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs7 s7 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc7 drain vcg c7 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw8 c8 g8 s8 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs8 s8 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc8 drain vcg c8 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw9 c9 g9 s9 vss sg13_lv_nmos w=36u l=0.13u ng=8 m=8
xcs9 s9 vbn vss vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc9 drain vcg c9 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

.ends gumra_array
