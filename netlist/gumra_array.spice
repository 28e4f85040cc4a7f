* as, ad, ps and pd are left at 0 so that the kit models compute the junctions

.subckt gumra_array drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg vss

* cell 0, 1 unit
* switch: 0.08 V at 2.54 mA on the whole of vdd at ss_hot
xsw0 s0 g0 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
* current source: 17 um2 for about 1.3% unit mismatch; kept short because its gate charge kicks vbn
xcs0 c0 vbn s0 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=1
* cascode: minimum length, width a compromise between knee and the charge on c0 that delays turn-on
xcc0 drain vcg c0 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=1

* cell 1, 2 units
xsw1 s1 g1 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=2
xcs1 c1 vbn s1 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=2
xcc1 drain vcg c1 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=2

* cell 2, 4 units
xsw2 s2 g2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=4
xcs2 c2 vbn s2 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=4
xcc2 drain vcg c2 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=4

* cells 3 to 9, 8 units each
xsw3 s3 g3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs3 c3 vbn s3 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc3 drain vcg c3 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw4 s4 g4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs4 c4 vbn s4 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc4 drain vcg c4 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw5 s5 g5 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs5 c5 vbn s5 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc5 drain vcg c5 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw6 s6 g6 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs6 c6 vbn s6 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc6 drain vcg c6 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw7 s7 g7 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs7 c7 vbn s7 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc7 drain vcg c7 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw8 s8 g8 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs8 c8 vbn s8 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc8 drain vcg c8 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

xsw9 s9 g9 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=8
xcs9 c9 vbn s9 vss sg13_lv_nmos w=96u l=0.18u ng=16 m=8
xcc9 drain vcg c9 vss sg13_hv_nmos w=120u l=0.45u ng=12 m=8

* wire loads
xwdrain drain vss cparasitic c=250f
xwvbn vbn vss cparasitic c=150f
xwvcg vcg vss cparasitic c=150f
xwg0 g0 vss cparasitic c=15f
xwg1 g1 vss cparasitic c=20f
xwg2 g2 vss cparasitic c=30f
xwg3 g3 vss cparasitic c=50f
xwg4 g4 vss cparasitic c=50f
xwg5 g5 vss cparasitic c=50f
xwg6 g6 vss cparasitic c=50f
xwg7 g7 vss cparasitic c=50f
xwg8 g8 vss cparasitic c=50f
xwg9 g9 vss cparasitic c=50f

.ends gumra_array
