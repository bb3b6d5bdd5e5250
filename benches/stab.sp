alertbias loop stability

.include fixture.sp

* macro with each loop able to open
* A loop opens through a 1 GH inductor from its amplifier output to its cascode
* gate, which keeps the DC point, and a 1 F capacitor that injects the test
* signal at the gate. A closed loop keeps 1 pH and a 1 aF injection capacitor.
.subckt open_macro vdd vss iref pd out_up out_dn out_5u out_2u5 inject_up inject_feed inject_dn
+ break_up=1p break_feed=1p break_dn=1p inject_c_up=1e-18 inject_c_feed=1e-18 inject_c_dn=1e-18
xref vdd vss iref vdn_ref vbp pd_b ref_cell
xfeed vdd vss iref vdn_ref vbp vgp ga_feed gc_feed up_feed
xcore vdd vss iref vgp ga_up gc_up pd_b out_up up_core
xdnloop vdd vss vbp vdn_ref vd_dn ga_dn dn_loop
xdiv vss iref gc_dn vd_dn out_dn out_5u out_2u5 div_array
xpd vdd vss iref pd pd_b gc_feed gc_dn gc_up vgp vbp pd_startup

* loop openings
lbreak_up ga_up gc_up {break_up}
cinject_up inject_up gc_up {inject_c_up}
lbreak_feed ga_feed gc_feed {break_feed}
cinject_feed inject_feed gc_feed {inject_c_feed}
lbreak_dn ga_dn gc_dn {break_dn}
cinject_dn inject_dn gc_dn {inject_c_dn}

* wire loads as in up_mirror and alertbias
cw_vgp vgp vss 50f
cw_gc_feed gc_feed vss 10f
cw_gc_up gc_up vss 10f
cw_vdn_ref vdn_ref vss 40f
cw_vbp vbp vss 30f
cw_pd_b pd_b vss 30f
cw_vd_dn vd_dn vss 10f
cw_gc_dn gc_dn vss 15f
.ends open_macro

* one bench per loop, awake, outputs at their compliance points
.subckt loop_bench vdd inject_up inject_feed inject_dn
+ break_up=1p break_feed=1p break_dn=1p inject_c_up=1e-18 inject_c_feed=1e-18 inject_c_dn=1e-18
xsource vdd iref reference_source
rpd 0 pd 1k
xdut vdd 0 iref pd out_up out_dn out_5u out_2u5 inject_up inject_feed inject_dn open_macro
+ break_up={break_up} break_feed={break_feed} break_dn={break_dn}
+ inject_c_up={inject_c_up} inject_c_feed={inject_c_feed} inject_c_dn={inject_c_dn}
xloads vdd 0 out_up out_dn out_5u out_2u5 output_loads
.ends loop_bench

vdd vdd 0 {vdd}
vinject inject 0 dc 0 ac 1
xopen_up vdd inject 0 0 loop_bench break_up=1g inject_c_up=1
xopen_feed vdd 0 inject 0 loop_bench break_feed=1g inject_c_feed=1
xopen_dn vdd 0 0 inject loop_bench break_dn=1g inject_c_dn=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g

* amplifier output and cascode gate of each opened loop
let ga_up_re = real(v(xopen_up.xdut.ga_up))
let ga_up_im = imag(v(xopen_up.xdut.ga_up))
let gc_up_re = real(v(xopen_up.xdut.gc_up))
let gc_up_im = imag(v(xopen_up.xdut.gc_up))
let ga_feed_re = real(v(xopen_feed.xdut.ga_feed))
let ga_feed_im = imag(v(xopen_feed.xdut.ga_feed))
let gc_feed_re = real(v(xopen_feed.xdut.gc_feed))
let gc_feed_im = imag(v(xopen_feed.xdut.gc_feed))
let ga_dn_re = real(v(xopen_dn.xdut.ga_dn))
let ga_dn_im = imag(v(xopen_dn.xdut.ga_dn))
let gc_dn_re = real(v(xopen_dn.xdut.gc_dn))
let gc_dn_im = imag(v(xopen_dn.xdut.gc_dn))
let hz = real(frequency)
wrdata stab.txt hz ga_up_re ga_up_im gc_up_re gc_up_im ga_feed_re ga_feed_im gc_feed_re gc_feed_im ga_dn_re ga_dn_im gc_dn_re gc_dn_im
.endc
.end
