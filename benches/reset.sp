gumra reset with the carrier clocks stopped high
.param f0=2e9 ripple_vpp=0 dec_delay=250p tw_phase=165p
.include $ROOT/benches/supplies.inc
.include $ROOT/netlist/gumra_dec.spice
.include $ROOT/netlist/gumra_bias.spice
.include $ROOT/netlist/gumra_pulse.spice
.include $ROOT/netlist/gumra_drv.spice

* running case: code 63 with the carrier on, clocks stop high at 3 ns, rst_n falls at 4 ns
.param tstop_clk=3n trst=4n
vclki clk_i_src 0 pwl(0 0
+ 0.5n 0 0.525n {vdd} 0.75n {vdd} 0.775n 0 1n 0 1.025n {vdd} 1.25n {vdd} 1.275n 0
+ 1.5n 0 1.525n {vdd} 1.75n {vdd} 1.775n 0 2n 0 2.025n {vdd} 2.25n {vdd} 2.275n 0
+ 2.5n 0 2.525n {vdd} 2.75n {vdd} 2.775n 0 3n 0 3.025n {vdd})
vclkq clk_q_src 0 pwl(0 0
+ 0.625n 0 0.65n {vdd} 0.875n {vdd} 0.9n 0 1.125n 0 1.15n {vdd} 1.375n {vdd} 1.4n 0
+ 1.625n 0 1.65n {vdd} 1.875n {vdd} 1.9n 0 2.125n 0 2.15n {vdd} 2.375n {vdd} 2.4n 0
+ 2.625n 0 2.65n {vdd} 2.875n {vdd} 2.9n 0 3.125n 0 3.15n {vdd})
rclki clk_i_src clk_i 100
rclkq clk_q_src clk_q 100
* first word clock at 1 ns, after reset is released, so code 63 is on the gates before the clocks stop
vclkw clk_w_src 0 pulse(0 {vdd} {1n+tw_phase} 25p 25p {4/f0-25p} {8/f0})
rclkw clk_w_src clk_w 100
vrst rst_src 0 pwl(0 0 0.1n 0 0.125n {vdd} {trst} {vdd} {trst+25p} 0)
rrst rst_src rst_n 100
vcode code_src 0 {vdd}
rcode code_src code 100

xdec clk_w rst_n code code code code code code
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 vdd vss gumra_dec_cosim
xpulse clk_i clk_q rst_n pulse vdd vss gumra_pulse
xd0 pulse en0 rst_n g0 vdd vss gumra_drv weight=1
xd1 pulse en1 rst_n g1 vdd vss gumra_drv weight=2
xd2 pulse en2 rst_n g2 vdd vss gumra_drv weight=4
xd3 pulse en3 rst_n g3 vdd vss gumra_drv weight=8
xd4 pulse en4 rst_n g4 vdd vss gumra_drv weight=8
xd5 pulse en5 rst_n g5 vdd vss gumra_drv weight=8
xd6 pulse en6 rst_n g6 vdd vss gumra_drv weight=8
xd7 pulse en7 rst_n g7 vdd vss gumra_drv weight=8
xd8 pulse en8 rst_n g8 vdd vss gumra_drv weight=8
xd9 pulse en9 rst_n g9 vdd vss gumra_drv weight=8
xbias iref vbn vcg vdd vcasc vss gumra_bias
xarray drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg vss gumra_array

* power-up case: clocks high and rst_n asserted from the start, en low as the
* decoder holds it in reset, and every latch set to the wrong state by .ic
vpclk pclk_src 0 {vdd}
rpclki pclk_src pclk_i 100
rpclkq pclk_src pclk_q 100
vprst prst_src 0 0
rprst prst_src prst_n 100
xppulse pclk_i pclk_q prst_n ppulse vdd vss gumra_pulse
xp0 ppulse vss prst_n pg0 vdd vss gumra_drv weight=1
xp1 ppulse vss prst_n pg1 vdd vss gumra_drv weight=2
xp2 ppulse vss prst_n pg2 vdd vss gumra_drv weight=4
xp3 ppulse vss prst_n pg3 vdd vss gumra_drv weight=8
xp4 ppulse vss prst_n pg4 vdd vss gumra_drv weight=8
xp5 ppulse vss prst_n pg5 vdd vss gumra_drv weight=8
xp6 ppulse vss prst_n pg6 vdd vss gumra_drv weight=8
xp7 ppulse vss prst_n pg7 vdd vss gumra_drv weight=8
xp8 ppulse vss prst_n pg8 vdd vss gumra_drv weight=8
xp9 ppulse vss prst_n pg9 vdd vss gumra_drv weight=8
iiref2 vdd_src piref 100u
riref2 vdd_src piref 1meg
xpbias piref pvbn pvcg vdd vcasc vss gumra_bias
xparray pdrain pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pvbn pvcg vss gumra_array
.ic v(xp0.x)={vdd} v(xp1.x)={vdd} v(xp2.x)={vdd} v(xp3.x)={vdd} v(xp4.x)={vdd}
+ v(xp5.x)={vdd} v(xp6.x)={vdd} v(xp7.x)={vdd} v(xp8.x)={vdd} v(xp9.x)={vdd}

* drains held at vcasc against the local vss
vdrain drain_src vss {vcasc}
vmrun drain_src drain 0
vmpower drain_src pdrain 0

* the cascode sources charge slowly once the switches open, so the off current is read 9 ns after reset
* the step is held to 1 ps, because at ss_hot the solver stalled at the clk_w edge at 7.165 ns
.tran 2p 14.1n 0 1p

.control
save i(vmrun) i(vmpower)
run
meas tran stuck_avg avg i(vmrun) from=3.5n to=4n
meas tran off_avg avg i(vmrun) from=13.1n to=14.1n
meas tran powerup_avg avg i(vmpower) from=13.1n to=14.1n
let stuck = stuck_avg * 1000
let running = off_avg * 1000
let powerup = powerup_avg * 1000

* the row takes the case of larger magnitude with its sign, so that a current out of
* the drain fails the row rather than hiding behind the other case
let off = running
if abs(powerup) > abs(running)
  let off = powerup
end
echo "stuck_current_ma = $&stuck"
echo "off_current_running_ma = $&running"
echo "off_current_powerup_ma = $&powerup"
echo "off_current_ma = $&off"
.endc
.end
