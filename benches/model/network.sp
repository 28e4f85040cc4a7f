gumra model fit: drain network at f0 to 5f0
.param ripple_vpp=0 iref_dc=100u
.include $ROOT/benches/supplies.inc
.include $ROOT/netlist/gumra_match.spice

* test current into the drain; the dc sweep draws current out, as the array does
iin vss drain dc 0 ac 1

* the model's runs put the top level's own instance line here, so that its ports follow the top level
xmatch drain rfout vcasc vss gumra_match

.control
ac lin 5 2e9 10e9
let zdrain = v(drain) - v(vss)
let gain = v(rfout) / zdrain
let k = 0
while k < 5
  let zr = real(zdrain[k])
  let zi = imag(zdrain[k])
  let hr = real(gain[k])
  let hi = imag(gain[k])
  let br = real(v(vss)[k])
  let bi = imag(v(vss)[k])
  echo "network $&k $&zr $&zi $&hr $&hi $&br $&bi"
  let k = k + 1
end
dc iin 0 -0.04 -0.04
let vopen = v(drain)[0]
let vloaded = v(drain)[1]
echo "drain_dc $&vopen $&vloaded"
.endc
.end
