alertbias whole macro: awake, asleep, awake

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply
vdd vdd 0 {vdd}

* awake to 10 us, asleep to 30 us, awake to 45 us
vpd pd_drive 0 pwl(0 0 10u 0 10.001u {vdd} 30u {vdd} 30.001u 0)

xbench vdd pd_drive loaded_macro

.save v(vdd) v(xbench.pd) i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u) i(v.xbench.vi2u5) i(v.xbench.viref)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 45u

* outputs and reference in amperes
let up = i(v.xbench.viup)
let dn = i(v.xbench.vidn)
let five = i(v.xbench.vi5u)
let two = i(v.xbench.vi2u5)
let iref = i(v.xbench.viref)
let vdd = v(vdd)
let pd = v(xbench.pd)
wrdata macro.txt vdd pd iref up dn five two
.endc
.end
