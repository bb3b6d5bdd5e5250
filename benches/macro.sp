alertbias whole macro: awake, asleep, awake

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_cosim.sp

* supply
vdd vdd 0 {vdd}

* awake to 10 us, asleep to 30 us, awake to 45 us
vpd pd_drive 0 pwl(0 0 10u 0 10.001u {vdd} 30u {vdd} 30.001u 0)

* reset released at 0.3 us
vrst rst_drive 0 pwl(0 0 300n 0 300.1n {vdd})

* codes 31, 3 and 20 written at 1, 4 and 7 us, and 7 at 38 us after wake
* Code 20 must hold through sleep. we is high for one clock period from a
* falling edge, so the rising edge 10 ns in loads the code and the next one the
* switches.
vwe we_drive 0 pwl(0 0
+ 1000n 0 1000.1n {vdd} 1020n {vdd} 1020.1n 0
+ 4000n 0 4000.1n {vdd} 4020n {vdd} 4020.1n 0
+ 7000n 0 7000.1n {vdd} 7020n {vdd} 7020.1n 0
+ 38000n 0 38000.1n {vdd} 38020n {vdd} 38020.1n 0)
vcode code 0 pwl(0 12
+ 995n 12 995.1n 31
+ 3995n 31 3995.1n 3
+ 6995n 3 6995.1n 20
+ 37995n 20 37995.1n 7)
xpins vdd code code0 code1 code2 code3 code4 code_pins

* clock bursts at 50 MHz
* Three rising edges release the reset synchroniser, then each write gets four
* from 10 ns before we rises. The clock idles low in between and in sleep.
vclk clk_drive 0 pwl(0 0
+ 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 520n 0 520.1n {vdd} 530n {vdd} 530.1n 0 540n 0 540.1n {vdd} 550n {vdd} 550.1n 0
+ 990n 0 990.1n {vdd} 1000n {vdd} 1000.1n 0 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1030n 0 1030.1n {vdd} 1040n {vdd} 1040.1n 0 1050n 0 1050.1n {vdd} 1060n {vdd} 1060.1n 0
+ 3990n 0 3990.1n {vdd} 4000n {vdd} 4000.1n 0 4010n 0 4010.1n {vdd} 4020n {vdd} 4020.1n 0 4030n 0 4030.1n {vdd} 4040n {vdd} 4040.1n 0 4050n 0 4050.1n {vdd} 4060n {vdd} 4060.1n 0
+ 6990n 0 6990.1n {vdd} 7000n {vdd} 7000.1n 0 7010n 0 7010.1n {vdd} 7020n {vdd} 7020.1n 0 7030n 0 7030.1n {vdd} 7040n {vdd} 7040.1n 0 7050n 0 7050.1n {vdd} 7060n {vdd} 7060.1n 0
+ 37990n 0 37990.1n {vdd} 38000n {vdd} 38000.1n 0 38010n 0 38010.1n {vdd} 38020n {vdd} 38020.1n 0 38030n 0 38030.1n {vdd} 38040n {vdd} 38040.1n 0 38050n 0 38050.1n {vdd} 38060n {vdd} 38060.1n 0)

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.save v(vdd) v(xbench.pd) v(xbench.trim_we) v(code) i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u)
+ i(v.xbench.vi2u5) i(v.xbench.vitrim) i(v.xbench.viref)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 45u

* outputs and reference in amperes, code as the number written
let up = i(v.xbench.viup)
let dn = i(v.xbench.vidn)
let five = i(v.xbench.vi5u)
let two = i(v.xbench.vi2u5)
let trim = i(v.xbench.vitrim)
let iref = i(v.xbench.viref)
let vdd = v(vdd)
let pd = v(xbench.pd)
let we = v(xbench.trim_we)
let code = v(code)
wrdata macro.txt vdd pd iref up dn five two trim we code
.endc
.end
