alertbias power-down current

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply
vdd vdd 0 {vdd}

* awake to 5 us, then asleep to 55 us
* The outputs' currents decay as their nodes discharge through leakage alone,
* so the smallest settle slowest. After 50 us they still fall by 1% to 6% in
* 10 us at 85 C, and by a quarter at -40 C where they are below 0.3 nA.
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd})

xbench vdd pd_drive loaded_macro

.save v(xbench.pd) i(v.xbench.vidd) i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u) i(v.xbench.vi2u5)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 55u
let pd = v(xbench.pd)
let idd = i(v.xbench.vidd)
let up = i(v.xbench.viup)
let dn = i(v.xbench.vidn)
let five = i(v.xbench.vi5u)
let two = i(v.xbench.vi2u5)
wrdata sleep.txt pd idd up dn five two
.endc
.end
