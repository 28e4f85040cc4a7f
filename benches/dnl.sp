gumra dnl bench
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
xarray drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg 0 gumra_array
vdrain drain 0 {vcasc}

* swept code and the cell gates it turns on
* the offset of 0.25 keeps floor() away from exact integers
vcode code 0 0
bg0 g0 0 v = {vdd} * (v(code) + 0.25 - 2 * floor((v(code) + 0.25) / 2) > 1 ? 1 : 0)
bg1 g1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4) > 0.5 ? 1 : 0)
bg2 g2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8) > 0.5 ? 1 : 0)
bg3 g3 0 v = {vdd} * (v(code) > 7.5 ? 1 : 0)
bg4 g4 0 v = {vdd} * (v(code) > 15.5 ? 1 : 0)
bg5 g5 0 v = {vdd} * (v(code) > 23.5 ? 1 : 0)
bg6 g6 0 v = {vdd} * (v(code) > 31.5 ? 1 : 0)
bg7 g7 0 v = {vdd} * (v(code) > 39.5 ? 1 : 0)
bg8 g8 0 v = {vdd} * (v(code) > 47.5 ? 1 : 0)
bg9 g9 0 v = {vdd} * (v(code) > 55.5 ? 1 : 0)

.control
save v(code) i(vdrain)
dc vcode 0 63 1
let code = v(code)
let idrain = -i(vdrain)
let iunit_ma = idrain[1] * 1e3
echo "iunit_ma = $&iunit_ma"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dnl.dat code idrain
.endc
.end
