gumra model fit: drain capacitance against drain voltage
.param iref_dc=100u f0=2e9
.include $ROOT/netlist/gumra_bias.spice

vvdd vdd 0 {vdd}
vvcasc vcasc 0 {vcasc}
iiref vdd iref {iref_dc}
riref vdd iref 1meg

* switches off, as for three quarters of each period
xbias iref vbn vcg vdd vcasc 0 gumra_bias
xarray drain 0 0 0 0 0 0 0 0 0 0 vbn vcg 0 gumra_array
vdrain drain 0 dc {vcasc} ac 1

.control
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0 3.2 3.4
  alter vdrain dc = $level
  ac lin 1 2e9 2e9
  let cdrain = -imag(i(vdrain)) / (2 * pi * 2e9)
  echo "drain_c $level $&cdrain"
end
.endc
.end
