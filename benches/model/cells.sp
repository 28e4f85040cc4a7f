gumra model fit: switch gates and drain current, every cell on
.param f0=2e9 tw_phase=165p iref_dc=100u bounce_v=50m bounce=0 bounce_phase=0 others=1
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra_bias.spice
.include $ROOT/netlist/gumra_pulse.spice
.include $ROOT/netlist/gumra_drv.spice

* ideal supplies, so that the third period is settled to 0.2%; the bond wires belong to the
* stepped transient, and their bounce at f0 moves every rail against the clocks' ground here
vbounce rail 0 dc 0 sin(0 {bounce*bounce_v} {f0} 0 0 {bounce_phase})
vvdd vdd rail {vdd}
vvcasc vcasc rail {vcasc}
vvss vss rail 0
iiref vdd iref {iref_dc}
riref vdd iref 1meg

* bias and array come first, so that a mismatch sample draws them as the dc deck does
xbias iref vbn vcg vdd vcasc vss gumra_bias
xarray drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg vss gumra_array
vdrain drain vss {vcasc}

* en and rst_n held high from the start; others=0 leaves cell 3 alone on, as at code 8
vrun run rail {vdd}
vothers others rail {others*vdd}
xpulse clk_i clk_q run pulse vdd vss gumra_pulse
xd0 pulse others run g0 vdd vss gumra_drv weight=1
xd1 pulse others run g1 vdd vss gumra_drv weight=2
xd2 pulse others run g2 vdd vss gumra_drv weight=4
xd3 pulse run run g3 vdd vss gumra_drv weight=8
xd4 pulse others run g4 vdd vss gumra_drv weight=8
xd5 pulse others run g5 vdd vss gumra_drv weight=8
xd6 pulse others run g6 vdd vss gumra_drv weight=8
xd7 pulse others run g7 vdd vss gumra_drv weight=8
xd8 pulse others run g8 vdd vss gumra_drv weight=8
xd9 pulse others run g9 vdd vss gumra_drv weight=8

* the four transients share one run, so a mismatch sample keeps one draw in all of them and
* loads the models once; each starts from its own operating point
.control
save clk_i g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 i(vdrain)
set wr_singlescale
set wr_vecnames
option numdgt=7

* every cell on, quiet rails
tran 2p 1.6n 0.9n 2p
let idrain = -i(vdrain)
wrdata cells.dat clk_i g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 idrain

* cell 3 alone
alterparam others=0
reset
tran 2p 1.6n 0.9n 2p
let idrain = -i(vdrain)
wrdata cells_alone.dat clk_i g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 idrain

* every rail moved at f0, at two phases a quarter period apart
alterparam others=1
alterparam bounce=1
alterparam bounce_phase=90
reset
tran 2p 1.6n 0.9n 2p
let idrain = -i(vdrain)
wrdata cells_bounce.dat clk_i g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 idrain

alterparam bounce_phase=180
reset
tran 2p 1.6n 0.9n 2p
let idrain = -i(vdrain)
wrdata cells_bounce_q.dat clk_i g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 idrain
.endc
.end
