alertbias supply ramp start-up

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply
* 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

* awake throughout
vpd pd_drive 0 0

xbench vdd pd_drive loaded_macro

.save v(vdd) v(xbench.pd) i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u) i(v.xbench.vi2u5) i(v.xbench.viref)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u

* outputs in amperes
let up = i(v.xbench.viup)
let dn = i(v.xbench.vidn)
let five = i(v.xbench.vi5u)
let two = i(v.xbench.vi2u5)
let vdd = v(vdd)
let pd = v(xbench.pd)
wrdata ramp.txt vdd pd up dn five two
.endc
.end
