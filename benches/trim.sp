alertbias trim DAC transfer, every code

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_static.sp

* supply
vdd vdd 0 {vdd}

* awake, out of reset, code from a swept source
vpd pd_drive 0 0
vclk clk_drive 0 0
vrst rst_drive 0 {vdd}
vwe we_drive 0 0
vcode code 0 12
xpins vdd code code0 code1 code2 code3 code4 code_pins

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1

* reference and trimmed output in amperes
let code = v(code)
let iref = i(v.xbench.viref)
let trim = i(v.xbench.vitrim)
wrdata trim.txt code iref trim
.endc
.end
