alertbias loop stability

.include fixture.sp
.include trim_static.sp

* macro with a probe in each loop
* Each loop is broken between its amplifier output ga_* and its cascode gate
* gc_* by a 0 V source in series, with a current source into the node between
* them and a 0 V ammeter towards the gate. Both sides keep their loads, and
* the probe leaves the DC point as it is. The control section sets one AC
* magnitude at a time.
.subckt open_macro vdd vss iref pd out_up out_dn out_5u out_2u5 out_trim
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
vbreak_up mid_up ga_up dc 0 ac 0
vsense_up mid_up gc_up dc 0
ibreak_up vss mid_up dc 0 ac 0
vbreak_feed mid_feed ga_feed dc 0 ac 0
vsense_feed mid_feed gc_feed dc 0
ibreak_feed vss mid_feed dc 0 ac 0
vbreak_dn mid_dn ga_dn dc 0 ac 0
vsense_dn mid_dn gc_dn dc 0
ibreak_dn vss mid_dn dc 0 ac 0
vbreak_trim mid_trim ga_trim dc 0 ac 0
vsense_trim mid_trim gc_trim dc 0
ibreak_trim vss mid_trim dc 0 ac 0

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

* one loaded macro, awake, outputs at their compliance points
* Eight copies of the macro, one for each injection, took 200 s at tt, almost
* all of it in setting up the devices, whose cost grows faster than their
* count. One macro run eight times costs a fifth of that.
.subckt loop_bench vdd
xsource vdd iref reference_source
rpd 0 pd 1k
xdut vdd 0 iref pd out_up out_dn out_5u out_2u5 out_trim open_macro
xloads vdd 0 out_up out_dn out_5u out_2u5 output_loads
xload_trim vdd 0 out_trim trim_load
.ends loop_bench

vdd vdd 0 {vdd}
xbench vdd loop_bench

.save v(xbench.xdut.ga_up) v(xbench.xdut.gc_up) i(v.xbench.xdut.vbreak_up) i(v.xbench.xdut.vsense_up)
.save v(xbench.xdut.ga_feed) v(xbench.xdut.gc_feed) i(v.xbench.xdut.vbreak_feed) i(v.xbench.xdut.vsense_feed)
.save v(xbench.xdut.ga_dn) v(xbench.xdut.gc_dn) i(v.xbench.xdut.vbreak_dn) i(v.xbench.xdut.vsense_dn)
.save v(xbench.xdut.ga_trim) v(xbench.xdut.gc_trim) i(v.xbench.xdut.vbreak_trim) i(v.xbench.xdut.vsense_trim)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection then current injection at each break, one at a time:
* the runs make the plots ac1 (up, voltage), ac2 (up, current), ac3 and ac4
* (feed), ac5 and ac6 (down), ac7 and ac8 (trim)
foreach loop up feed dn trim
  alter @v.xbench.xdut.vbreak_{$loop}[acmag] = 1
  ac dec 20 1 1g
  alter @v.xbench.xdut.vbreak_{$loop}[acmag] = 0
  alter @i.xbench.xdut.ibreak_{$loop}[acmag] = 1
  ac dec 20 1 1g
  alter @i.xbench.xdut.ibreak_{$loop}[acmag] = 0
end

* both sides of each break, voltage run then current run
let hz = real(frequency)
let ga_up_re = real(ac1.v(xbench.xdut.ga_up))
let ga_up_im = imag(ac1.v(xbench.xdut.ga_up))
let gc_up_re = real(ac1.v(xbench.xdut.gc_up))
let gc_up_im = imag(ac1.v(xbench.xdut.gc_up))
let ia_up_re = real(ac2.i(v.xbench.xdut.vbreak_up))
let ia_up_im = imag(ac2.i(v.xbench.xdut.vbreak_up))
let ic_up_re = real(ac2.i(v.xbench.xdut.vsense_up))
let ic_up_im = imag(ac2.i(v.xbench.xdut.vsense_up))
let ga_feed_re = real(ac3.v(xbench.xdut.ga_feed))
let ga_feed_im = imag(ac3.v(xbench.xdut.ga_feed))
let gc_feed_re = real(ac3.v(xbench.xdut.gc_feed))
let gc_feed_im = imag(ac3.v(xbench.xdut.gc_feed))
let ia_feed_re = real(ac4.i(v.xbench.xdut.vbreak_feed))
let ia_feed_im = imag(ac4.i(v.xbench.xdut.vbreak_feed))
let ic_feed_re = real(ac4.i(v.xbench.xdut.vsense_feed))
let ic_feed_im = imag(ac4.i(v.xbench.xdut.vsense_feed))
let ga_dn_re = real(ac5.v(xbench.xdut.ga_dn))
let ga_dn_im = imag(ac5.v(xbench.xdut.ga_dn))
let gc_dn_re = real(ac5.v(xbench.xdut.gc_dn))
let gc_dn_im = imag(ac5.v(xbench.xdut.gc_dn))
let ia_dn_re = real(ac6.i(v.xbench.xdut.vbreak_dn))
let ia_dn_im = imag(ac6.i(v.xbench.xdut.vbreak_dn))
let ic_dn_re = real(ac6.i(v.xbench.xdut.vsense_dn))
let ic_dn_im = imag(ac6.i(v.xbench.xdut.vsense_dn))
let ga_trim_re = real(ac7.v(xbench.xdut.ga_trim))
let ga_trim_im = imag(ac7.v(xbench.xdut.ga_trim))
let gc_trim_re = real(ac7.v(xbench.xdut.gc_trim))
let gc_trim_im = imag(ac7.v(xbench.xdut.gc_trim))
let ia_trim_re = real(ac8.i(v.xbench.xdut.vbreak_trim))
let ia_trim_im = imag(ac8.i(v.xbench.xdut.vbreak_trim))
let ic_trim_re = real(ac8.i(v.xbench.xdut.vsense_trim))
let ic_trim_im = imag(ac8.i(v.xbench.xdut.vsense_trim))
wrdata stab.txt hz ga_up_re ga_up_im gc_up_re gc_up_im ia_up_re ia_up_im ic_up_re ic_up_im ga_feed_re ga_feed_im gc_feed_re gc_feed_im ia_feed_re ia_feed_im ic_feed_re ic_feed_im ga_dn_re ga_dn_im gc_dn_re gc_dn_im ia_dn_re ia_dn_im ic_dn_re ic_dn_im ga_trim_re ga_trim_im gc_trim_re gc_trim_im ia_trim_re ia_trim_im ic_trim_re ic_trim_im
.endc
.end
