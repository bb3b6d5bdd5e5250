alertbias output current asleep

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include trim_static.sp
.include fixture.sp

* The outputs' leakage asleep does not depend on the logic, whose register only
* holds the switch pattern, so the code pins set the switches through the
* static stand-in and the logic pins stay idle. The sleep bench runs the routed
* logic with its clock, for the supply current at ff_hot.

* supply
vdd vdd 0 {vdd}

* logic pins idle
vrst rst_drive 0 dc {vdd}
vclk clk_drive 0 dc 0
vwe we_drive 0 dc 0

* awake to 5 us, then asleep to 55 us, as in the sleep bench
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd})

* one macro, run once at each code
vcode code 0 dc 0
xpins vdd code code0 code1 code2 code3 code4 code_pins
xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.save v(xbench.pd) i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u) i(v.xbench.vi2u5) i(v.xbench.vitrim)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 12 31
  alter vcode dc = $code
  tran 50n 55u 0 0.5u
  let pd = v(xbench.pd)
  let up = i(v.xbench.viup)
  let dn = i(v.xbench.vidn)
  let five = i(v.xbench.vi5u)
  let two = i(v.xbench.vi2u5)
  let trim = i(v.xbench.vitrim)
  wrdata leak_{$code}.txt pd up dn five two trim
end
.endc
.end
