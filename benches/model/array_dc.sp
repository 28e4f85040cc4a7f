gumra model fit: drain and gate sweeps of the array
.param iref_dc=100u
.include $ROOT/netlist/gumra_bias.spice

vvdd vdd 0 {vdd}
vvcasc vcasc 0 {vcasc}
iiref vdd iref {iref_dc}
riref vdd iref 1meg

xbias iref vbn vcg vdd vcasc 0 gumra_bias
xarray drain g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vbn vcg 0 gumra_array
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
vg8 g8 0 0
vg9 g9 0 0
vdrain drain 0 {vcasc}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vhigh = v(vdd)
set vhigh = $&vhigh
let vstep = vhigh / 60
set vstep = $&vstep

* each cell's current against its switch gate, the others off
foreach cell 0 1 2 3 4 5 6 7 8 9
  dc vg$cell 0 $vhigh $vstep
  let idrain = -i(vdrain)
  wrdata gate$cell idrain
end

* every cell on, drain swept over the swing
foreach cell 0 1 2 3 4 5 6 7 8 9
  alter vg$cell dc = $vhigh
end
dc vdrain 0.02 3.4 0.02
let idrain = -i(vdrain)
wrdata drain_iv.dat idrain
.endc
.end
