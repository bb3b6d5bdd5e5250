* alertbias top level

.subckt alertbias vdd vss iref pd iout_up iout_dn iout_5u iout_2u5
+ clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 iout_trim

* reference and tail bias
xref vdd vss iref vdn_ref vbp pd_b ref_cell

* sourced output through the turnaround
xup vdd vss iref vdn_ref vbp pd_b vgp gc_feed gc_up iout_up leg_top up_mirror

* sunk outputs
xdnloop vdd vss vbp vdn_ref vd_dn gc_dn dn_loop
xdiv vss iref gc_dn vd_dn iout_dn iout_5u iout_2u5 div_array

* trimmed output and its register
xtrim vdd vss iref vdn_ref vbp pd_b gc_trim steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 iout_trim trim_dac
xlogic vdd vss clk_gated rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 trim_ctrl

* power-down and start-up
xpd vdd vss iref pd pd_b gc_feed gc_dn gc_up vgp vbp leg_top gc_trim clk clk_gated pd_startup

* wire loads
* vdn_ref and vbp run to four amplifiers across the macro
cw_vdn_ref vdn_ref vss 50f
cw_vbp vbp vss 40f
cw_pd_b pd_b vss 40f
cw_vd_dn vd_dn vss 10f
cw_gc_dn gc_dn vss 15f
cw_leg_top leg_top vss 20f
cw_clk_gated clk_gated vss 10f

.ends alertbias
