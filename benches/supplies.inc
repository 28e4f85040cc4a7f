* the deck defines ripple_vpp; iref_dc is the bench reference current, swept with --at
.param iref_dc=100u

* vdd_step volts on vdd from vdd_step_at, with a 50 ps edge; no step by default, and the
* default time lies after every run, so the source stays flat and adds no time point
.param vdd_step=0 vdd_step_at=1

* supplies through bond wires
vvdd vdd_src 0 dc {vdd} pwl(0 {vdd} {vdd_step_at} {vdd} {vdd_step_at+50p} {vdd+vdd_step})
lbw_vdd vdd_src vdd_bw 1n
rbw_vdd vdd_bw vdd 0.1
vvcasc vcasc_src 0 dc {vcasc} sin({vcasc} {ripple_vpp/2} 50meg 0 0 0)
lbw_vcasc vcasc_src vcasc_bw 1n
rbw_vcasc vcasc_bw vcasc 0.1

* four down-bonds in parallel
lbw_vss vss vss_bw 0.25n
rbw_vss vss_bw 0 0.025

* ground pads to the board; without them vss hangs on its bond wires alone and the step control collapses at clock edges
cpad_vss vss 0 2p

* reference current with a finite output resistance
iiref vdd_src iref {iref_dc}
riref vdd_src iref 1meg

* load
rload rfout 0 50
