gumra stepped transient
.param f0=2e9 ripple_vpp=0 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra.spice

xdut vdd vcasc vss clk_i clk_q clk_w rst_n code0 code1 code2 code3 code4 code5 iref rfout gumra

* word steps 8, 16, ..., 56, 63, two word periods each, and a last word for the decoder's latency
* pins move 100 ps after a clk_w rising edge, the first one after reset
.param tword={8/f0} tset={tw_phase+100p} tstop={tset+19*tword}
vcode0 code0_src 0 pwl(0 0 {tset+16*tword} 0 {tset+16*tword+50p} {vdd})
vcode1 code1_src 0 pwl(0 0 {tset+16*tword} 0 {tset+16*tword+50p} {vdd})
vcode2 code2_src 0 pwl(0 0 {tset+16*tword} 0 {tset+16*tword+50p} {vdd})
vcode3 code3_src 0 pwl(0 0 {tset+2*tword} 0 {tset+2*tword+50p} {vdd} {tset+4*tword} {vdd} {tset+4*tword+50p} 0 {tset+6*tword} 0 {tset+6*tword+50p} {vdd} {tset+8*tword} {vdd} {tset+8*tword+50p} 0 {tset+10*tword} 0 {tset+10*tword+50p} {vdd} {tset+12*tword} {vdd} {tset+12*tword+50p} 0 {tset+14*tword} 0 {tset+14*tword+50p} {vdd})
vcode4 code4_src 0 pwl(0 0 {tset+4*tword} 0 {tset+4*tword+50p} {vdd} {tset+8*tword} {vdd} {tset+8*tword+50p} 0 {tset+12*tword} 0 {tset+12*tword+50p} {vdd})
vcode5 code5_src 0 pwl(0 0 {tset+8*tword} 0 {tset+8*tword+50p} {vdd})
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rcode5 code5_src code5 1k

.option reltol=1e-3
.tran 4p {tstop}

.control
save rfout clk_i clk_q xdut.drain xdut.g9 code0 code1 code2 code3 code4 code5 vvdd#branch vvcasc#branch vdd_src vcasc_src
+ l.xdut.xmatch.lchoke#branch l.xdut.xmatch.ltrap#branch l.xdut.xmatch.lseries#branch
run

let drain = v(xdut.drain)
let gate = v(xdut.g9)
let ivdd = i(vvdd)
let ivcasc = i(vvcasc)
let vvdd = v(vdd_src)
let vvcasc = v(vcasc_src)
* the array's drain current, as it leaves into the choke, the trap and the match
let idrain = l.xdut.xmatch.lchoke#branch + l.xdut.xmatch.ltrap#branch + l.xdut.xmatch.lseries#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tx.dat rfout clk_i clk_q drain gate code0 code1 code2 code3 code4 code5 ivdd ivcasc vvdd vvcasc idrain
.endc
.end
