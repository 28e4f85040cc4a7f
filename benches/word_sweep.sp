gumra word steps through the driver latches, short record for the decoder-delay sweep
.param f0=2e9 ripple_vpp=0 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra.spice

xdut vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout gumra

* the steps of word.sp with each code held 13 cycles, one more than the word post reads
* after a step, except 55, which is held 20 so that vdd has settled from the large step
* 8 to 55 before the window of 55 to 56 opens; no pin moves within a cycle of a clk_w
* edge, and the first change waits 10 ns after reset release for vdd to settle from
* the bleeders
.param tword={8/f0} thold={13/f0}
.param t8={tw_phase+4.5*tword} t55={t8+thold} t56={t55+20/f0} t63={t56+thold} t0={t63+thold}
.param tstop={t0+thold}
vcode0 code0_src 0 pwl(0 {vdd} {t8} {vdd} {t8+50p} 0 {t55} 0 {t55+50p} {vdd} {t56} {vdd} {t56+50p} 0 {t63} 0 {t63+50p} {vdd} {t0} {vdd} {t0+50p} 0)
vcode1 code1_src 0 pwl(0 {vdd} {t8} {vdd} {t8+50p} 0 {t55} 0 {t55+50p} {vdd} {t56} {vdd} {t56+50p} 0 {t63} 0 {t63+50p} {vdd} {t0} {vdd} {t0+50p} 0)
vcode2 code2_src 0 pwl(0 {vdd} {t8} {vdd} {t8+50p} 0 {t55} 0 {t55+50p} {vdd} {t56} {vdd} {t56+50p} 0 {t63} 0 {t63+50p} {vdd} {t0} {vdd} {t0+50p} 0)
vcode3 code3_src 0 pwl(0 0 {t8} 0 {t8+50p} {vdd} {t55} {vdd} {t55+50p} 0 {t56} 0 {t56+50p} {vdd} {t0} {vdd} {t0+50p} 0)
vcode4 code4_src 0 pwl(0 0 {t55} 0 {t55+50p} {vdd} {t0} {vdd} {t0+50p} 0)
vcode5 code5_src 0 pwl(0 0 {t55} 0 {t55+50p} {vdd} {t0} {vdd} {t0+50p} 0)
rcode0 code0_src code0 100
rcode1 code1_src code1 100
rcode2 code2_src code2 100
rcode3 code3_src code3 100
rcode4 code4_src code4 100
rcode5 code5_src code5 100

.option reltol=1e-3
.tran 4p {tstop}

.control
save clk_i xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.g5 xdut.g6 xdut.g7 xdut.g8 xdut.g9
+ code0 code1 code2 code3 code4 code5
run

let g0 = v(xdut.g0)
let g1 = v(xdut.g1)
let g2 = v(xdut.g2)
let g3 = v(xdut.g3)
let g4 = v(xdut.g4)
let g5 = v(xdut.g5)
let g6 = v(xdut.g6)
let g7 = v(xdut.g7)
let g8 = v(xdut.g8)
let g9 = v(xdut.g9)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata word.dat clk_i g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 code0 code1 code2 code3 code4 code5
.endc
.end
