alertbias loop stability

.include fixture.sp
.include trim_static.sp

* macro with a probe in each loop
* Each loop is broken between its amplifier output ga_* and its cascode gate
* gc_* by a 0 V source in series, with a current source into the node between
* them and a 0 V ammeter towards the gate. Both sides keep their loads, and
* the probe leaves the DC point as it is. The AC magnitudes select the run.
.subckt open_macro vdd vss iref pd out_up out_dn out_5u out_2u5 out_trim
+ vac_up=0 vac_feed=0 vac_dn=0 vac_trim=0 iac_up=0 iac_feed=0 iac_dn=0 iac_trim=0
xref vdd vss iref vdn_ref vbp pd_b ref_cell
xfeed vdd vss iref vdn_ref vbp vgp ga_feed gc_feed up_feed
xcore vdd vss iref vgp ga_up gc_up pd_b out_up leg_top up_core
xdnloop vdd vss vbp vdn_ref vd_dn ga_dn dn_loop
xdiv vss iref gc_dn vd_dn out_dn out_5u out_2u5 div_array
xarray vdd vss iref gc_trim vd_trim out_trim on0 on1 on2 on3 on4 on5 on6 on7 on8
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 trim_array
xtrimloop vdd vss vbp vdn_ref vd_trim ga_trim trim_loop
xdrive vdd vss vbp pd_b steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8 trim_drive
xlogic vdd vss clk_gated vdd vss code0 code1 code2 code3 code4
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 trim_ctrl
xpd vdd vss iref pd pd_b gc_feed gc_dn gc_up vgp vbp leg_top gc_trim vss clk_gated pd_startup

* code 12 on the trim pins
vcode0 code0 vss 0
vcode1 code1 vss 0
vcode2 code2 vdd 0
vcode3 code3 vdd 0
vcode4 code4 vss 0

* loop probes
vbreak_up mid_up ga_up dc 0 ac {vac_up}
vsense_up mid_up gc_up dc 0
ibreak_up vss mid_up dc 0 ac {iac_up}
vbreak_feed mid_feed ga_feed dc 0 ac {vac_feed}
vsense_feed mid_feed gc_feed dc 0
ibreak_feed vss mid_feed dc 0 ac {iac_feed}
vbreak_dn mid_dn ga_dn dc 0 ac {vac_dn}
vsense_dn mid_dn gc_dn dc 0
ibreak_dn vss mid_dn dc 0 ac {iac_dn}
vbreak_trim mid_trim ga_trim dc 0 ac {vac_trim}
vsense_trim mid_trim gc_trim dc 0
ibreak_trim vss mid_trim dc 0 ac {iac_trim}

* wire loads as in up_mirror and alertbias
cw_vgp vgp vss 50f
cw_gc_feed gc_feed vss 10f
cw_gc_up gc_up vss 10f
cw_vdn_ref vdn_ref vss 50f
cw_vbp vbp vss 40f
cw_pd_b pd_b vss 40f
cw_vd_dn vd_dn vss 10f
cw_gc_dn gc_dn vss 15f
cw_leg_top leg_top vss 20f
cw_clk_gated clk_gated vss 10f
cw_gc_trim gc_trim vss 15f
cw_vd_trim vd_trim vss 10f
.ends open_macro

* one loaded macro per run, awake, outputs at their compliance points
.subckt loop_bench vdd
+ vac_up=0 vac_feed=0 vac_dn=0 vac_trim=0 iac_up=0 iac_feed=0 iac_dn=0 iac_trim=0
xsource vdd iref reference_source
rpd 0 pd 1k
xdut vdd 0 iref pd out_up out_dn out_5u out_2u5 out_trim open_macro
+ vac_up={vac_up} vac_feed={vac_feed} vac_dn={vac_dn} vac_trim={vac_trim}
+ iac_up={iac_up} iac_feed={iac_feed} iac_dn={iac_dn} iac_trim={iac_trim}
xloads vdd 0 out_up out_dn out_5u out_2u5 output_loads
xload_trim vdd 0 out_trim trim_load
.ends loop_bench

vdd vdd 0 {vdd}

* voltage and current injection of each loop, each in its own macro
xup_v vdd loop_bench vac_up=1
xup_i vdd loop_bench iac_up=1
xfeed_v vdd loop_bench vac_feed=1
xfeed_i vdd loop_bench iac_feed=1
xdn_v vdd loop_bench vac_dn=1
xdn_i vdd loop_bench iac_dn=1
xtrim_v vdd loop_bench vac_trim=1
xtrim_i vdd loop_bench iac_trim=1

.save v(xup_v.xdut.ga_up) v(xup_v.xdut.gc_up) i(v.xup_i.xdut.vbreak_up) i(v.xup_i.xdut.vsense_up)
.save v(xfeed_v.xdut.ga_feed) v(xfeed_v.xdut.gc_feed) i(v.xfeed_i.xdut.vbreak_feed) i(v.xfeed_i.xdut.vsense_feed)
.save v(xdn_v.xdut.ga_dn) v(xdn_v.xdut.gc_dn) i(v.xdn_i.xdut.vbreak_dn) i(v.xdn_i.xdut.vsense_dn)
.save v(xtrim_v.xdut.ga_trim) v(xtrim_v.xdut.gc_trim) i(v.xtrim_i.xdut.vbreak_trim) i(v.xtrim_i.xdut.vsense_trim)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g

* both sides of each break, voltage run then current run
let hz = real(frequency)
foreach loop up feed dn trim
  let ga_{$loop}_re = real(v(x{$loop}_v.xdut.ga_{$loop}))
  let ga_{$loop}_im = imag(v(x{$loop}_v.xdut.ga_{$loop}))
  let gc_{$loop}_re = real(v(x{$loop}_v.xdut.gc_{$loop}))
  let gc_{$loop}_im = imag(v(x{$loop}_v.xdut.gc_{$loop}))
  let ia_{$loop}_re = real(i(v.x{$loop}_i.xdut.vbreak_{$loop}))
  let ia_{$loop}_im = imag(i(v.x{$loop}_i.xdut.vbreak_{$loop}))
  let ic_{$loop}_re = real(i(v.x{$loop}_i.xdut.vsense_{$loop}))
  let ic_{$loop}_im = imag(i(v.x{$loop}_i.xdut.vsense_{$loop}))
end
wrdata stab.txt hz ga_up_re ga_up_im gc_up_re gc_up_im ia_up_re ia_up_im ic_up_re ic_up_im ga_feed_re ga_feed_im gc_feed_re gc_feed_im ia_feed_re ia_feed_im ic_feed_re ic_feed_im ga_dn_re ga_dn_im gc_dn_re gc_dn_im ia_dn_re ia_dn_im ic_dn_re ic_dn_im ga_trim_re ga_trim_im gc_trim_re gc_trim_im ia_trim_re ia_trim_im ic_trim_re ic_trim_im
.endc
.end
