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

* load at f0 with the kit's mim corners wcs, typ and bcs (cap_carea, cap_cpara), the array at this corner
alterparam cap_carea = 1.65e-15
alterparam cap_cpara = 1.1
reset
ac lin 1 2e9 2e9
alterparam cap_carea = 1.5e-15
alterparam cap_cpara = 1.0
reset
ac lin 1 2e9 2e9
alterparam cap_carea = 1.35e-15
alterparam cap_cpara = 0.9
reset
ac lin 1 2e9 2e9
let zwcs = ac2.v(drain) - ac2.v(vss)
let ztyp = ac3.v(drain) - ac3.v(vss)
let zbcs = ac4.v(drain) - ac4.v(vss)
let rwcs = real(zwcs)
let rtyp = real(ztyp)
let rbcs = real(zbcs)
echo "rload_wcs_ohm = $&rwcs"
echo "rload_typ_ohm = $&rtyp"
echo "rload_bcs_ohm = $&rbcs"
let rmax = max(max(rwcs, rtyp), rbcs)
let rmin = min(min(rwcs, rtyp), rbcs)
let zmax = max(max(mag(zwcs), mag(ztyp)), mag(zbcs))
let zmin = min(min(mag(zwcs), mag(ztyp)), mag(zbcs))
let rspread = 100 * (rmax / rmin - 1)
let zspread = 100 * (zmax / zmin - 1)
echo "load_spread_pct = $&rspread"
echo "zload_spread_pct = $&zspread"
.endc
.end
