gumra carrier against a small vdd step
.param f0=2e9 ripple_vpp=0 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra.spice

xdut vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout gumra

* code 63 from the first word after reset; vdd rings for about 10 ns from reset release and
* again as the array turns on, so vdd steps up by 10 mV six words after reset release, and the
* run goes on for four more words
* pins and the step move 100 ps after a clk_w rising edge
.param tword={8/f0} tset={tw_phase+100p} tcode={tset+2*tword} tvstep={tset+8*tword} tstop={tvstep+4*tword}
.param vdd_step=10m vdd_step_at={tvstep}
vcode code_src 0 pwl(0 0 {tcode} 0 {tcode+50p} {vdd})
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k

.option reltol=1e-3
.tran 4p {tstop}

.control
save rfout clk_i vdd_src code0 code1 code2 code3 code4 code5
run
let vvdd = v(vdd_src)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vstep.dat rfout clk_i vvdd code0 code1 code2 code3 code4 code5
.endc
.end
