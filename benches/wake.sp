alertbias wake-up from power-down

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_static.sp

* supply
vdd vdd 0 {vdd}

* asleep, then pd released at 5 us
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)

* out of reset, clock idle, code 12 on the pins
vclk clk_drive 0 0
vrst rst_drive 0 {vdd}
vwe we_drive 0 0
vcode code 0 12
xpins vdd code code0 code1 code2 code3 code4 code_pins

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.save v(vdd) v(xbench.pd) i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u) i(v.xbench.vi2u5) i(v.xbench.vitrim)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 15u

* outputs in amperes
let up = i(v.xbench.viup)
let dn = i(v.xbench.vidn)
let five = i(v.xbench.vi5u)
let two = i(v.xbench.vi2u5)
let trim = i(v.xbench.vitrim)
let vdd = v(vdd)
let pd = v(xbench.pd)
wrdata wake.txt vdd pd up dn five two trim
.endc
.end
