gumra unit bench
.param f0=2e9 tw_phase=165p
.include $ROOT/benches/clocks.inc
.include $ROOT/netlist/gumra_bias.spice
.include $ROOT/netlist/gumra_pulse.spice
.include $ROOT/netlist/gumra_drv.spice

* supplies through bond wires
vvdd vdd_src 0 {vdd}
lbwvdd vdd_src vdd 1n
vvcasc vcasc_src 0 {vcasc}
lbwvcasc vcasc_src vcasc 1n

* reference current with a finite output resistance
iiref vdd_src iref 100u
riref vdd_src iref 1meg

xbias iref vbn vcg vdd vcasc 0 gumra_bias
xarray drain g0 gon gon gon gon gon gon gon gon gon vbn vcg 0 gumra_array

* cell 0 on at the driver's level, the rest off for the DC figures
vg0 g0 0 {vdd}
vgon gon 0 0
vdrain drain 0 dc {vcasc} ac 1

* pulse generator and all ten drivers at code 63 into a second array, for the level that the
* weight-1 driver reaches within the pulse with the pulse net loaded as in operation

* the drivers run from an ideal vdd, because behind the bond wire vdd rings for tens of
* nanoseconds after the first pulses and settles within 2 mV of the same level
vdrv vdd_drv 0 {vdd}
xpulse clk_i clk_q vdd_drv pulse vdd_drv 0 gumra_pulse
xd0 pulse vdd_drv vdd_drv pg0 vdd_drv 0 gumra_drv weight=1
xd1 pulse vdd_drv vdd_drv pg1 vdd_drv 0 gumra_drv weight=2
xd2 pulse vdd_drv vdd_drv pg2 vdd_drv 0 gumra_drv weight=4
xd3 pulse vdd_drv vdd_drv pg3 vdd_drv 0 gumra_drv weight=8
xd4 pulse vdd_drv vdd_drv pg4 vdd_drv 0 gumra_drv weight=8
xd5 pulse vdd_drv vdd_drv pg5 vdd_drv 0 gumra_drv weight=8
xd6 pulse vdd_drv vdd_drv pg6 vdd_drv 0 gumra_drv weight=8
xd7 pulse vdd_drv vdd_drv pg7 vdd_drv 0 gumra_drv weight=8
xd8 pulse vdd_drv vdd_drv pg8 vdd_drv 0 gumra_drv weight=8
xd9 pulse vdd_drv vdd_drv pg9 vdd_drv 0 gumra_drv weight=8
xarray_pulsed drain_pulsed pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 vbn vcg 0 gumra_array
vdrain_pulsed drain_pulsed 0 {vcasc}

.control
save pg0 v(drain) v(xarray.s0) v(xarray.c0) i(vdrain) v(vdd) v(vcasc)

* gate level over the last two cycles
tran 1p 3n 0 2p
meas tran gate_peak max v(pg0) from=2n to=3n
set gate_level = $&gate_peak
echo "gate_level_v = $gate_level"
alter vg0 dc = $gate_level

op
let vcasc_level = v(vcasc)
set vcasc_level = $&vcasc_level
let iunit = -i(vdrain)
let iunit_ma = iunit * 1e3
echo "iunit_ma = $&iunit_ma"

* stack knee, with each device drop taken at the knee
let ithreshold = 0.98 * iunit
set ithreshold = $&ithreshold
dc vdrain 0.05 $vcasc_level 0.002
let idrain = -i(vdrain)
meas dc stack_sat_v find v(drain) when idrain=$ithreshold cross=1
meas dc source_vds_v find v(xarray.s0) when idrain=$ithreshold cross=1
meas dc cascode_source_v find v(xarray.c0) when idrain=$ithreshold cross=1
let switch_drop_v = cascode_source_v - source_vds_v
let cascode_vds_v = stack_sat_v - cascode_source_v
echo "switch_drop_v = $&switch_drop_v"
echo "source_vds_v = $&source_vds_v"
echo "cascode_vds_v = $&cascode_vds_v"

* drain capacitance with every switch on at the driver's level
alter vgon dc = $gate_level
ac lin 1 2e9 2e9
let drain_cap = -imag(i(vdrain)) / (2 * pi * 2e9)
let drain_cap_pf = drain_cap * 1e12
echo "drain_cap_pf = $&drain_cap_pf"
.endc
.end
