gumra match loaded with the array
.param ripple_vpp=0
.include $ROOT/benches/supplies.inc
.include $ROOT/netlist/gumra_bias.spice
.include $ROOT/netlist/gumra_match.spice

* every switch on, so the array shows its full drain capacitance
xbias iref vbn vcg vdd vcasc vss gumra_bias
xarray drain gon gon gon gon gon gon gon gon gon gon vbn vcg vss gumra_array
rgon vdd gon 1k

* test current into the drain node, match port behind a current probe
iin vss drain dc 0 ac 1
vprobe drain match_port 0
xmatch match_port rfout vcasc vss gumra_match

.control
save v(drain) v(vss) v(match_port) v(rfout) i(vprobe)
ac lin 5 2e9 10e9

let zdrain = v(drain) - v(vss)
let rload = real(zdrain[0])
let xload = imag(zdrain[0])
let z2 = mag(zdrain[1])
let z3 = mag(zdrain[2])
let z4 = mag(zdrain[3])
let z5 = mag(zdrain[4])
echo "rload_f0_ohm = $&rload"
echo "xload_f0_ohm = $&xload"
echo "z2f0_ohm = $&z2"
echo "z3f0_ohm = $&z3"
echo "z4f0_ohm = $&z4"
echo "z5f0_ohm = $&z5"

* match and choke loss from the drain port to the 50 ohm load
let vport = v(match_port) - v(vss)
let iport = i(vprobe)
let pin = real(vport[0]) * real(iport[0]) + imag(vport[0]) * imag(iport[0])
let pload = mag(v(rfout)[0])^2 / 50
let loss = 10 * log10(pin / pload)
echo "loss_db = $&loss"
.endc
.end
