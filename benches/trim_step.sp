alertbias trim code steps through the register

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_cosim.sp

* supply
vdd vdd 0 {vdd}

* awake throughout, reset released at 0.5 us
vpd pd_drive 0 0
vrst rst_drive 0 pwl(0 0 500n 0 500.1n {vdd})

* codes 0, 31, 0, 15 and 16 written at 1, 4, 7, 10 and 13 us
* we is high for one clock period from a falling edge, so the rising edge 10 ns
* in loads the code and the next one the switches.
vwe we_drive 0 pwl(0 0
+ 1000n 0 1000.1n {vdd} 1020n {vdd} 1020.1n 0
+ 4000n 0 4000.1n {vdd} 4020n {vdd} 4020.1n 0
+ 7000n 0 7000.1n {vdd} 7020n {vdd} 7020.1n 0
+ 10000n 0 10000.1n {vdd} 10020n {vdd} 10020.1n 0
+ 13000n 0 13000.1n {vdd} 13020n {vdd} 13020.1n 0)
vcode code 0 pwl(0 12
+ 995n 12 995.1n 0
+ 3995n 0 3995.1n 31
+ 6995n 31 6995.1n 0
+ 9995n 0 9995.1n 15
+ 12995n 15 12995.1n 16)
xpins vdd code code0 code1 code2 code3 code4 code_pins

* clock bursts at 50 MHz
* Three rising edges release the reset synchroniser, then each write gets four
* from 10 ns before we rises. The clock idles low in between, because every
* clocked period costs about 20 time steps.
vclk clk_drive 0 pwl(0 0
+ 600n 0 600.1n {vdd} 610n {vdd} 610.1n 0 620n 0 620.1n {vdd} 630n {vdd} 630.1n 0 640n 0 640.1n {vdd} 650n {vdd} 650.1n 0
+ 990n 0 990.1n {vdd} 1000n {vdd} 1000.1n 0 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1030n 0 1030.1n {vdd} 1040n {vdd} 1040.1n 0 1050n 0 1050.1n {vdd} 1060n {vdd} 1060.1n 0
+ 3990n 0 3990.1n {vdd} 4000n {vdd} 4000.1n 0 4010n 0 4010.1n {vdd} 4020n {vdd} 4020.1n 0 4030n 0 4030.1n {vdd} 4040n {vdd} 4040.1n 0 4050n 0 4050.1n {vdd} 4060n {vdd} 4060.1n 0
+ 6990n 0 6990.1n {vdd} 7000n {vdd} 7000.1n 0 7010n 0 7010.1n {vdd} 7020n {vdd} 7020.1n 0 7030n 0 7030.1n {vdd} 7040n {vdd} 7040.1n 0 7050n 0 7050.1n {vdd} 7060n {vdd} 7060.1n 0
+ 9990n 0 9990.1n {vdd} 10000n {vdd} 10000.1n 0 10010n 0 10010.1n {vdd} 10020n {vdd} 10020.1n 0 10030n 0 10030.1n {vdd} 10040n {vdd} 10040.1n 0 10050n 0 10050.1n {vdd} 10060n {vdd} 10060.1n 0
+ 12990n 0 12990.1n {vdd} 13000n {vdd} 13000.1n 0 13010n 0 13010.1n {vdd} 13020n {vdd} 13020.1n 0 13030n 0 13030.1n {vdd} 13040n {vdd} 13040.1n 0 13050n 0 13050.1n {vdd} 13060n {vdd} 13060.1n 0)

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.save v(vdd) v(xbench.trim_we) v(xbench.iref) i(v.xbench.vitrim) i(v.xbench.viref)
+ i(v.xbench.xloads.vch_up) i(v.xbench.xloads.vch_dn) i(v.xbench.xloads.vch_5u) i(v.xbench.xloads.vch_2u5)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 16u

* outputs and reference in amperes, iref pin in volts
let vdd = v(vdd)
let we = v(xbench.trim_we)
let trim = i(v.xbench.vitrim)
let iref = i(v.xbench.viref)
* fixed outputs as the next stage's diodes carry them, in their channel ammeters:
* the pin ammeters add the 2 pF gate loads' displacement current
let up = i(v.xbench.xloads.vch_up)
let dn = i(v.xbench.xloads.vch_dn)
let five = i(v.xbench.xloads.vch_5u)
let two = i(v.xbench.xloads.vch_2u5)
let vgn = v(xbench.iref)
wrdata trim_step.txt vdd we trim iref up dn five two vgn
.endc
.end
