* only one icarus instance can run in one ngspice process, so a deck holds exactly one gumra
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt gumra_dec_cosim clk_w rst_n code0 code1 code2 code3 code4 code5
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 vdd vss

* bridge edges set explicitly; thresholds at mid supply
.model dec_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dec_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* the rtl, because the synthesised netlist under d_cosim toggled en9 between clock edges at ff_hot
* (doc/failures/decoder_gate_level.rst); dec_delay is the clock-to-output time of the registers
.model dec_rtl d_cosim delay={dec_delay} simulation="ivlng" sim_args=["$ROOT/build/rtl/gumra_dec.vvp"]

ain [clk_w rst_n code0 code1 code2 code3 code4 code5] [dclk drst dc0 dc1 dc2 dc3 dc4 dc5] dec_in
artl [dclk drst dc0 dc1 dc2 dc3 dc4 dc5] [de0 de1 de2 de3 de4 de5 de6 de7 de8 de9] dec_rtl
aout [de0 de1 de2 de3 de4 de5 de6 de7 de8 de9] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9] dec_out

* output cells
xb0 en0 q0 vdd vss sg13g2_buf_1
xb1 en1 q1 vdd vss sg13g2_buf_1
xb2 en2 q2 vdd vss sg13g2_buf_1
xb3 en3 q3 vdd vss sg13g2_buf_1
xb4 en4 q4 vdd vss sg13g2_buf_1
xb5 en5 q5 vdd vss sg13g2_buf_1
xb6 en6 q6 vdd vss sg13g2_buf_1
xb7 en7 q7 vdd vss sg13g2_buf_1
xb8 en8 q8 vdd vss sg13g2_buf_1
xb9 en9 q9 vdd vss sg13g2_buf_1

.ends gumra_dec_cosim
