* alertbias up mirror

.subckt up_mirror vdd vss vgn vdn_ref vbp pd_b vgp gc_feed gc_up iout_up leg_top

* feed loop
xfeed vdd vss vgn vdn_ref vbp vgp gc_feed gc_feed up_feed

* up loop
xcore vdd vss vgn vgp gc_up gc_up pd_b iout_up leg_top up_core

* wire loads
* vgp runs the length of the turnaround rows
cw1 vgp vss 50f
cw2 gc_feed vss 10f
cw3 gc_up vss 10f

.ends up_mirror
