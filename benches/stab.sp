alertbias loop stability

.include fixture.sp

* macro with a probe in each loop
* Each loop is broken between its amplifier output ga_* and its cascode gate
* gc_* by a 0 V source in series, with a current source into the node between
* them and a 0 V ammeter towards the gate. Both sides keep their loads, and
* the probe leaves the DC point as it is. The AC magnitudes select the run.
.subckt open_macro vdd vss iref pd out_up out_dn out_5u out_2u5
+ vac_up=0 vac_feed=0 vac_dn=0 iac_up=0 iac_feed=0 iac_dn=0
xref vdd vss iref vdn_ref vbp pd_b ref_cell
xfeed vdd vss iref vdn_ref vbp vgp ga_feed gc_feed up_feed
xcore vdd vss iref vgp ga_up gc_up pd_b out_up leg_top up_core
xdnloop vdd vss vbp vdn_ref vd_dn ga_dn dn_loop
xdiv vss iref gc_dn vd_dn out_dn out_5u out_2u5 div_array
xpd vdd vss iref pd pd_b gc_feed gc_dn gc_up vgp vbp leg_top pd_startup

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

* wire loads as in up_mirror and alertbias
cw_vgp vgp vss 50f
cw_gc_feed gc_feed vss 10f
cw_gc_up gc_up vss 10f
cw_vdn_ref vdn_ref vss 40f
cw_vbp vbp vss 30f
cw_pd_b pd_b vss 30f
cw_vd_dn vd_dn vss 10f
cw_gc_dn gc_dn vss 15f
cw_leg_top leg_top vss 20f
.ends open_macro

* one loaded macro per run, awake, outputs at their compliance points
.subckt loop_bench vdd
+ vac_up=0 vac_feed=0 vac_dn=0 iac_up=0 iac_feed=0 iac_dn=0
xsource vdd iref reference_source
rpd 0 pd 1k
xdut vdd 0 iref pd out_up out_dn out_5u out_2u5 open_macro
+ vac_up={vac_up} vac_feed={vac_feed} vac_dn={vac_dn}
+ iac_up={iac_up} iac_feed={iac_feed} iac_dn={iac_dn}
xloads vdd 0 out_up out_dn out_5u out_2u5 output_loads
.ends loop_bench

vdd vdd 0 {vdd}

* voltage and current injection of each loop, each in its own macro
xup_v vdd loop_bench vac_up=1
xup_i vdd loop_bench iac_up=1
xfeed_v vdd loop_bench vac_feed=1
xfeed_i vdd loop_bench iac_feed=1
xdn_v vdd loop_bench vac_dn=1
xdn_i vdd loop_bench iac_dn=1

.save v(xup_v.xdut.ga_up) v(xup_v.xdut.gc_up) i(v.xup_i.xdut.vbreak_up) i(v.xup_i.xdut.vsense_up)
.save v(xfeed_v.xdut.ga_feed) v(xfeed_v.xdut.gc_feed) i(v.xfeed_i.xdut.vbreak_feed) i(v.xfeed_i.xdut.vsense_feed)
.save v(xdn_v.xdut.ga_dn) v(xdn_v.xdut.gc_dn) i(v.xdn_i.xdut.vbreak_dn) i(v.xdn_i.xdut.vsense_dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g

* both sides of each break, voltage run then current run
let hz = real(frequency)
foreach loop up feed dn
  let ga_{$loop}_re = real(v(x{$loop}_v.xdut.ga_{$loop}))
  let ga_{$loop}_im = imag(v(x{$loop}_v.xdut.ga_{$loop}))
  let gc_{$loop}_re = real(v(x{$loop}_v.xdut.gc_{$loop}))
  let gc_{$loop}_im = imag(v(x{$loop}_v.xdut.gc_{$loop}))
  let ia_{$loop}_re = real(i(v.x{$loop}_i.xdut.vbreak_{$loop}))
  let ia_{$loop}_im = imag(i(v.x{$loop}_i.xdut.vbreak_{$loop}))
  let ic_{$loop}_re = real(i(v.x{$loop}_i.xdut.vsense_{$loop}))
  let ic_{$loop}_im = imag(i(v.x{$loop}_i.xdut.vsense_{$loop}))
end
wrdata stab.txt hz ga_up_re ga_up_im gc_up_re gc_up_im ia_up_re ia_up_im ic_up_re ic_up_im ga_feed_re ga_feed_im gc_feed_re gc_feed_im ia_feed_re ia_feed_im ic_feed_re ic_feed_im ga_dn_re ga_dn_im gc_dn_re gc_dn_im ia_dn_re ia_dn_im ic_dn_re ic_dn_im
.endc
.end
