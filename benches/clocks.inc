* the deck defines f0 and tw_phase

* quadrature clocks, 25 ps edges, 100 ohm drivers
vclki clk_i_src 0 pulse(0 {vdd} 0 25p 25p {0.5/f0-25p} {1/f0})
rclki clk_i_src clk_i 100
vclkq clk_q_src 0 pulse(0 {vdd} {0.25/f0} 25p 25p {0.5/f0-25p} {1/f0})
rclkq clk_q_src clk_q 100

* word clock at f0/8, rising tw_phase after clk_i
vclkw clk_w_src 0 pulse(0 {vdd} {tw_phase} 25p 25p {4/f0-25p} {8/f0})
rclkw clk_w_src clk_w 100

* reset released after the first two word periods
vrst rst_src 0 pwl(0 0 {16/f0} 0 {16/f0+50p} {vdd})
rrst rst_src rst_n 1k
