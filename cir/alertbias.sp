* alertbias top level

.subckt alertbias vdd vss iref pd iout_up iout_dn iout_5u iout_2u5

* reference and tail bias
xref vdd vss iref vdn_ref vbp pd_b ref_cell

* sourced output through the turnaround
xup vdd vss iref vdn_ref vbp pd_b vgp gc_feed gc_up iout_up leg_top up_mirror

* sunk outputs
xdnloop vdd vss vbp vdn_ref vd_dn gc_dn dn_loop
xdiv vss iref gc_dn vd_dn iout_dn iout_5u iout_2u5 div_array

* power-down and start-up
xpd vdd vss iref pd pd_b gc_feed gc_dn gc_up vgp vbp leg_top pd_startup

* wire loads
* vdn_ref and vbp run to three amplifiers across the macro
cw_vdn_ref vdn_ref vss 40f
cw_vbp vbp vss 30f
cw_pd_b pd_b vss 30f
cw_vd_dn vd_dn vss 10f
cw_gc_dn gc_dn vss 15f
cw_leg_top leg_top vss 20f

.ends alertbias
