gumra supply ripple at code 63
.param f0=2e9 ripple_vpp=0.05 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra.spice

xdut vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout gumra

* code 63 from the start, taken at the first word clock after reset
vcode code_src 0 {vdd}
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k

* 30 ns for reset, word and supply settling, then two ripple periods
.option reltol=1e-3
.tran 5p 70n

.control
save rfout clk_i clk_q xdut.drain xdut.g9 code0 code1 code2 code3 code4 code5 vvdd#branch vvcasc#branch vdd_src vcasc_src vcasc
run

let drain = v(xdut.drain)
let gate = v(xdut.g9)
let ivdd = i(vvdd)
let ivcasc = i(vvcasc)
let vvdd = v(vdd_src)
let vvcasc = v(vcasc_src)
* vcasc on the die, after the bond wire
let vcasc_chip = v(vcasc)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ripple.dat rfout clk_i clk_q drain gate code0 code1 code2 code3 code4 code5 ivdd ivcasc vvdd vvcasc vcasc_chip
.endc
.end
