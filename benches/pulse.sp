gumra pulse generator and drivers into their cells
.param f0=2e9 tw_phase=165p ripple_vpp=0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra_bias.spice
.include $ROOT/netlist/gumra_pulse.spice
.include $ROOT/netlist/gumra_drv.spice
.include $ROOT/netlist/gumra_match.spice

* pulse generator and drivers on their own vdd branch, so their power can be read
vmdd vdd vdd_chain 0
xpulse clk_i clk_q vdd_chain pulse vdd_chain vss gumra_pulse
xd0 pulse vdd_chain vdd_chain g0 vdd_chain vss gumra_drv weight=1
xd1 pulse vdd_chain vdd_chain g1 vdd_chain vss gumra_drv weight=2
xd2 pulse vdd_chain vdd_chain g2 vdd_chain vss gumra_drv weight=4
xd3 pulse vdd_chain vdd_chain g3 vdd_chain vss gumra_drv weight=8
xd4 pulse vdd_chain vdd_chain g4 vdd_chain vss gumra_drv weight=8
xd5 pulse vdd_chain vdd_chain g5 vdd_chain vss gumra_drv weight=8
xd6 pulse vdd_chain vdd_chain g6 vdd_chain vss gumra_drv weight=8
xd7 pulse vdd_chain vdd_chain g7 vdd_chain vss gumra_drv weight=8
xd8 pulse vdd_chain vdd_chain g8 vdd_chain vss gumra_drv weight=8
xd9 pulse vdd_chain vdd_chain g9 vdd_chain vss gumra_drv weight=8

* one array per measured weight with only that cell driven; the six other
* weight-8 drivers share a fifth array
xbias iref vbn vcg vdd vcasc vss gumra_bias
xa1 d1 g0 vss vss vss vss vss vss vss vss vss vbn vcg vss gumra_array
xa2 d2 vss g1 vss vss vss vss vss vss vss vss vbn vcg vss gumra_array
xa4 d4 vss vss g2 vss vss vss vss vss vss vss vbn vcg vss gumra_array
xa8 d8 vss vss vss g3 vss vss vss vss vss vss vbn vcg vss gumra_array
xarest drest vss vss vss vss g4 g5 g6 g7 g8 g9 vbn vcg vss gumra_array

* reference array at code 63 in the match, with its own bias
* its gates copy g0 to g9 through ideal sources, so that each driver and the pulse net keep
* their own load
eg0 g0_ref vss g0 vss 1
eg1 g1_ref vss g1 vss 1
eg2 g2_ref vss g2 vss 1
eg3 g3_ref vss g3 vss 1
eg4 g4_ref vss g4 vss 1
eg5 g5_ref vss g5 vss 1
eg6 g6_ref vss g6 vss 1
eg7 g7_ref vss g7 vss 1
eg8 g8_ref vss g8 vss 1
eg9 g9_ref vss g9 vss 1
iiref_ref vdd_src iref_ref {iref_dc}
riref_ref vdd_src iref_ref 1meg
xbias_ref iref_ref vbn_ref vcg_ref vdd vcasc vss gumra_bias
xa_ref drain_ref g0_ref g1_ref g2_ref g3_ref g4_ref g5_ref g6_ref g7_ref g8_ref g9_ref
+ vbn_ref vcg_ref vss gumra_array
xmatch drain_ref rfout vcasc vss gumra_match

* the measured drains copy the reference drain against the local vss, because a drain
* held at vcasc never occurs in operation
edrain drain_copy vss drain_ref vss 1
vm1 drain_copy d1 0
vm2 drain_copy d2 0
vm4 drain_copy d4 0
vm8 drain_copy d8 0
vmrest drain_copy drest 0

* an array with every cell off at the same drain carries the current of the drain
* capacitance, which each measured current leaves out
xablank dblank vss vss vss vss vss vss vss vss vss vss vbn vcg vss gumra_array
vmblank drain_copy dblank 0

* 1 pS from every node to ground, because the cells that are off left the first time point
* without a solution in some runs at ss_cold
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk_i i(vm1) i(vm2) i(vm4) i(vm8) i(vmblank) i(vmdd) vdd_chain pulse drain_ref
* nine clk_i edges for the eight-cycle window of the post; steps up to 2 ps, but a 0.5 ps print
* step, because ngspice takes the first step from it and longer ones stopped ss_cold there
tran 0.5p 9n 4.4n 2p
let i1 = i(vm1) - i(vmblank)
let i2 = i(vm2) - i(vmblank)
let i4 = i(vm4) - i(vmblank)
let i8 = i(vm8) - i(vmblank)
let vpulse = v(pulse)
let vchain = v(vdd_chain)
let ichain = i(vmdd)
let vdrain = v(drain_ref)
wrdata pulse.dat clk_i i1 i2 i4 i8 vpulse vchain ichain vdrain
let pchain = 1000 * v(vdd_chain) * i(vmdd)
meas tran pchain_avg avg pchain from=5n to=9n
let pdrv_mw = pchain_avg
print pdrv_mw
.endc
.end
