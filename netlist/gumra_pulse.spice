* mos junction areas are left at 0, so the models compute as, ad, ps and pd

.subckt gumra_pulse clk_i clk_q rst_n pulse vdd vss

* clock buffers
* both clocks are buffered before the nand, because a 50% clock keeps its
* width through slow edges and a 25% pulse does not; the input inverters load
* each 100 ohm clock source with about 25 fF
xnia clk_i_b clk_i vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xpia clk_i_b clk_i vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
xnib clk_i_d clk_i_b vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xpib clk_i_d clk_i_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xnqa clk_q_b clk_q vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xpqa clk_q_b clk_q vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
xnqb clk_q_d clk_q_b vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xpqb clk_q_d clk_q_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8

* nand3, clk_q on top because its rising edge starts the pulse
* the pull-down is stronger than the pull-up, so the pulse leaves the nand
* wider than 125 ps; the extra width grows with the stage delay and offsets
* the later turn-on of the cell current at the slow corners
xnq and_b clk_q_d n1 vss sg13_lv_nmos w=66u l=0.13u ng=11
xni n1 clk_i_d n2 vss sg13_lv_nmos w=66u l=0.13u ng=11
xnr n2 rst_n vss vss sg13_lv_nmos w=66u l=0.13u ng=11
xpq and_b clk_q_d vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xpi and_b clk_i_d vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
* rst_n is static while the carrier runs
xpr and_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* pulse net driver, about 0.8 pF of driver inputs
xno pulse and_b vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xpo pulse and_b vdd vdd sg13_lv_pmos w=140u l=0.13u ng=28

* wire to the ten drivers
xwp pulse vss cparasitic c=40f

* decoupling, 9.6 pF
xdec vdd vss cap_cmim w=40u l=40u m=4

.ends gumra_pulse
