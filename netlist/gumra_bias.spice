.subckt gumra_bias iref vbn vcg vdd vcasc vss

* reference mirror
* long channels: the two drains sit up to 0.4 V apart
xnref iref iref vss vss sg13_lv_nmos w=4u l=8u ng=1 m=16
xnout pd iref vss vss sg13_lv_nmos w=4u l=8u ng=1 m=16
xncg pc iref vss vss sg13_lv_nmos w=4u l=8u ng=1 m=16

* pmos mirror 5:18, 360 uA into the replica
* the step rows cap the current at ss, not the headroom line
xpref pd pd vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=5
xpout rd pd vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=18

* replica unit, a quarter of a unit in the array's order
* a quarter: an eighth left 3.4% full-scale spread at ss_cold
* cascode a third of a unit: offsets the array cascode's higher drain
xrcc rd vcg rc vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xrsw rc vgr rs vss sg13_lv_nmos w=9u l=0.13u ng=2 m=1
xrcs rs rd vss vss sg13_lv_nmos w=24u l=0.18u ng=4 m=1

* replica switch gate, about 0.78 vdd at 25 C
* the replica works near threshold where the drive is slow, and raises vbn there
* rsil's +3100 ppm/K lowers vgr when hot, or the cold corners are over-compensated
xrup1 vdd vmid vss rsil w=0.5u l=72u
xrup2 vmid vgr vss rppd w=1u l=1u
xrdn vgr vss vss rppd w=1u l=18u
* 16 pF against vdd ringing
xcgr vgr vss cap_cmim w=36u l=36u m=8

* vbn isolation of about 50 ohm, for an 8 ns time constant, and decoupling
xrbn rd vbn vss rppd w=10u l=2u
xcbn vbn vss cap_cmim w=316u l=316u

* cascode gate stack from vcasc
xhref pc pc vcasc vcasc sg13_hv_pmos w=4u l=1u ng=1 m=4
xhout vcgi pc vcasc vcasc sg13_hv_pmos w=4u l=1u ng=1 m=4
* one cascode finger at the unit current density
xgcc vcgi vcgi gc vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
* current-source drop, about 0.23 V at 100 uA
xgr gc gs vss rppd w=1u l=10u
xgsw gs vdd vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1

* vcg isolation and decoupling
xrcg vcgi vcg vss rppd w=10u l=2u
xccg vcg vss cap_cmim w=316u l=316u

.ends gumra_bias
