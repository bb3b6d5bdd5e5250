alertbias whole macro: awake, asleep, awake

.include ../cir/up_mirror.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply and reference
vdd vdd 0 {vdd}
vidd vdd vdd_macro 0
xsource vdd iref_source reference_source
viref iref_source iref 0

* awake to 10 us, asleep to 30 us, awake to 45 us
vpd pd_drive 0 pwl(0 0 10u 0 10.001u {vdd} 30u {vdd} 30.001u 0)
rpd pd_drive pd 1k

xdut vdd_macro 0 iref pd out_up out_dn out_5u out_2u5 alertbias

* ammeters and loads
viup out_up load_up 0
vidn load_dn out_dn 0
vi5u load_5u out_5u 0
vi2u5 load_2u5 out_2u5 0
xloads vdd 0 load_up load_dn load_5u load_2u5 output_loads

.save v(vdd) v(pd) i(viup) i(vidn) i(vi5u) i(vi2u5) i(viref)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 45u

* outputs and reference in amperes
let up = i(viup)
let dn = i(vidn)
let five = i(vi5u)
let two = i(vi2u5)
let iref = i(viref)
let vdd = v(vdd)
let pd = v(pd)
wrdata macro.txt vdd pd iref up dn five two
.endc
.end
