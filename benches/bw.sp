gumra output power against carrier frequency at code 63
.param f0=2e9 ripple_vpp=0 dec_delay=250p tw_phase=100p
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

* reset ends 16 cycles in and the word lands a word period later, so 48 cycles leave settling and a window
.tran 5p {48/f0}

.control
save rfout clk_i
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach mhz 1800 1900 2000 2100 2200
  alterparam f0 = $mhz{}meg
  reset
  run
  wrdata bw_$mhz{}.dat rfout clk_i
  destroy all
end
.endc
.end
