gumra model: noise of the array and bias, every switch held on
.param iref_dc=100u f0=2e9
.include $ROOT/netlist/gumra_bias.spice

vvdd vdd 0 {vdd}
vvcasc vcasc 0 {vcasc}
iiref vdd iref dc {iref_dc} ac 1
riref vdd iref 1meg

* the drain returns to vcasc through 1 ohm, far below the stack's output resistance,
* so the noise voltage across it reads as the short-circuit noise current
xbias iref vbn vcg vdd vcasc 0 gumra_bias
xarray drain vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn vcg 0 gumra_array
rsense drain vcasc 1

.control
* the default solver gives wrong noise here
option sparse
op
let ion = (v(vcasc) - v(drain)) / 1
echo "noise_ion $&ion"
noise v(vcasc, drain) iiref dec 10 1e4 1e10
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise.dat onoise_spectrum
.endc
.end
