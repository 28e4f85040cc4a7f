gumra pulse generator and drivers into their cells
.param f0=2e9 tw_phase=165p ripple_vpp=0
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra_bias.spice
.include $ROOT/netlist/gumra_pulse.spice
.include $ROOT/netlist/gumra_drv.spice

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

* drains held at vcasc against the local vss, so the pulsed drain current
* returns on chip as it does through the match
vdrain drain_src vss {vcasc}
vm1 drain_src d1 0
vm2 drain_src d2 0
vm4 drain_src d4 0
vm8 drain_src d8 0
vmrest drain_src drest 0

* 1 pS from every node to ground, because the cells that are off left the first time point
* without a solution in some runs at ss_cold
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk_i i(vm1) i(vm2) i(vm4) i(vm8) i(vmdd) vdd_chain pulse
* nine clk_i edges for the eight-cycle window of the post; steps up to 2 ps, but a 0.5 ps print
* step, because ngspice takes the first step from it and longer ones stopped ss_cold there
tran 0.5p 9n 4.4n 2p
let i1 = i(vm1)
let i2 = i(vm2)
let i4 = i(vm4)
let i8 = i(vm8)
let vpulse = v(pulse)
let vchain = v(vdd_chain)
let ichain = i(vmdd)
wrdata pulse.dat clk_i i1 i2 i4 i8 vpulse vchain ichain
let pchain = 1000 * v(vdd_chain) * i(vmdd)
meas tran pchain_avg avg pchain from=5n to=9n
let pdrv_mw = pchain_avg
print pdrv_mw
.endc
.end
