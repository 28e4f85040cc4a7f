gumra output power against carrier frequency at code 63
.param ripple_vpp=0 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/netlist/gumra.spice

xdut vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout gumra

* the decoder's icarus run cannot be restarted by reset, so the carrier steps through the five
* frequencies in one transient: 40 ns at 1.8 GHz for start-up, then 20 ns at each of the others
.param t1=40n t2=60n t3=80n t4=100n t5=120n
.param p1={t1*1.8g} p2={p1+20n*1.9g} p3={p2+20n*2.0g} p4={p3+20n*2.1g} p5={p4+20n*2.2g}

* carrier phase in cycles, and the frequency in GHz as a marker for the post step
vphase phase 0 pwl(0 0 {t1} {p1} {t2} {p2} {t3} {p3} {t4} {p4} {t5} {p5})
vfreq freq 0 pwl(0 1.8 {t1} 1.8 {t1+1p} 1.9 {t2} 1.9 {t2+1p} 2.0 {t3} 2.0 {t3+1p} 2.1 {t4} 2.1 {t4+1p} 2.2 {t5} 2.2)

* quadrature and word clocks from the phase, edges near 25 ps, 100 ohm drivers
bclki clk_i_src 0 v = {vdd} / 2 * (1 + tanh(5 * sin(2 * pi * v(phase))))
rclki clk_i_src clk_i 100
bclkq clk_q_src 0 v = {vdd} / 2 * (1 + tanh(5 * sin(2 * pi * (v(phase) - 0.25))))
rclkq clk_q_src clk_q 100
bclkw clk_w_src 0 v = {vdd} / 2 * (1 + tanh(40 * sin(2 * pi * (v(phase) - tw_phase * 2g) / 8)))
rclkw clk_w_src clk_w 100

vrst rst_src 0 pwl(0 0 10n 0 10.05n {vdd})
rrst rst_src rst_n 1k

* code 63 from the start, taken at the first word clock after reset
vcode code_src 0 {vdd}
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k

.option reltol=1e-3
.tran 5p {t5}

.control
save rfout clk_i freq xdut.drain xdut.g9
run
let freq = v(freq)
let drain = v(xdut.drain)
let gate = v(xdut.g9)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bw.dat rfout clk_i freq drain gate
.endc
.end
