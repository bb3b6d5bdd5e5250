alertbias supply ramp start-up

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_cosim.sp

* supply
* 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

* awake throughout
vpd pd_drive 0 0

* reset held through the ramp and released at 10.5 us
vrst rst_drive 0 pwl(0 0 10.5u 0 10.5001u {vdd})

* clock idle until 13 us, then three rising edges release the synchroniser
vclk clk_drive 0 pwl(0 0
+ 13000n 0 13000.1n {vdd} 13010n {vdd} 13010.1n 0 13020n 0 13020.1n {vdd} 13030n {vdd} 13030.1n 0 13040n 0 13040.1n {vdd} 13050n {vdd} 13050.1n 0)

* no write, reset code 12 on the pins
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
tran 10n 20u

* outputs in amperes
let up = i(v.xbench.viup)
let dn = i(v.xbench.vidn)
let five = i(v.xbench.vi5u)
let two = i(v.xbench.vi2u5)
let trim = i(v.xbench.vitrim)
let vdd = v(vdd)
let pd = v(xbench.pd)
wrdata ramp.txt vdd pd up dn five two trim
.endc
.end
