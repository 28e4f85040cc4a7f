gumra full-scale word steps
.param f0=2e9 ripple_vpp=0 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra.spice

xdut vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout gumra

* code 0 for four words after reset, 63 for four words, then 0 for three words
* pins move 100 ps after a clk_w rising edge; the bleeders turn on at reset release, and vdd
* rings for about 10 ns from it, so the step waits until that has settled
.param tword={8/f0} tset={tw_phase+100p} tup={tset+6*tword} tdown={tup+4*tword} tstop={tdown+3*tword+1n}
vcode code_src 0 pwl(0 0 {tup} 0 {tup+50p} {vdd} {tdown} {vdd} {tdown+50p} 0)
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k

.option reltol=1e-3
.tran 4p {tstop}

.control
save rfout clk_i xdut.drain xdut.g9 code0 code1 code2 code3 code4 code5
run
let drain = v(xdut.drain)
let gate = v(xdut.g9)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.dat rfout clk_i drain gate code0 code1 code2 code3 code4 code5
.endc
.end
