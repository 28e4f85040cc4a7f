* mos junction areas are left at 0, so the models compute as, ad, ps and pd

.subckt gumra_pulse clk_i clk_q rst_n pulse vdd vss

* nand3, clk_q on top because its rising edge starts the pulse
* 8 um a stack device, so each clock pin loads its 100 ohm source with about 25 fF
xnq and_b clk_q n1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xni n1 clk_i n2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnr n2 rst_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xpq and_b clk_q vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xpi and_b clk_i vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
* rst_n is static while the carrier runs
xpr and_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* inverter and a fanout-of-three buffer onto the pulse net
xn1 and and_b vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xp1 and and_b vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2
xn2 buf_b and vss vss sg13_lv_nmos w=15u l=0.13u ng=4
xp2 buf_b and vdd vdd sg13_lv_pmos w=33u l=0.13u ng=8
* the pulse net carries about 0.8 pF of driver inputs; the strong pmos keeps
* the rising edge fast enough for the slow corners
xn3 pulse buf_b vss vss sg13_lv_nmos w=55u l=0.13u ng=10
xp3 pulse buf_b vdd vdd sg13_lv_pmos w=110u l=0.13u ng=22

* wire to the ten drivers
xwp pulse vss cparasitic c=40f

* decoupling, 9.6 pF
xdec vdd vss cap_cmim w=40u l=40u m=4

.ends gumra_pulse
