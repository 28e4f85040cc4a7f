gumra unit bench
.include $ROOT/netlist/gumra_bias.spice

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

* cell 0 on, the rest off for the DC figures
vg0 g0 0 {vdd}
vgon gon 0 0
vdrain drain 0 dc {vcasc} ac 1

.control
save v(drain) v(xarray.s0) v(xarray.c0) i(vdrain) v(vdd) v(vcasc)
op
let vcasc_level = v(vcasc)
let vdd_level = v(vdd)
set vcasc_level = $&vcasc_level
set vdd_level = $&vdd_level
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

* drain capacitance with every switch on
alter vgon dc = $vdd_level
ac lin 1 2e9 2e9
let drain_cap = -imag(i(vdrain)) / (2 * pi * 2e9)
let drain_cap_pf = drain_cap * 1e12
echo "drain_cap_pf = $&drain_cap_pf"
.endc
.end
