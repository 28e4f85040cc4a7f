gumra array full-scale bench
.include $ROOT/netlist/gumra_bias.spice

* supplies through bond wires
vvdd vdd_src 0 {vdd}
lbwvdd vdd_src vdd 1n
vvcasc vcasc_src 0 {vcasc}
lbwvcasc vcasc_src vcasc 1n

* reference current with a finite output resistance, swept with --at
.param iref_dc=100u
iiref vdd_src iref {iref_dc}
riref vdd_src iref 1meg

xbias iref vbn vcg vdd vcasc 0 gumra_bias
xarray drain gon gon gon gon gon gon gon gon gon gon vbn vcg 0 gumra_array

* every switch on, the drain held at vcasc
vgon gon 0 {vdd}
vdrain drain 0 {vcasc}

.control
op
let fullscale_ma = -i(vdrain) * 1e3
echo "fullscale_ma = $&fullscale_ma"
.endc
.end
