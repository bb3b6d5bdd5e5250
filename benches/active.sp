alertbias active supply current

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include ../build/flow/trim_ctrl_routed.sp
.include fixture.sp

* supply
vdd vdd 0 {vdd}

* awake, reset released at 0.1 us
vpd pd_drive 0 0
vrst rst_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})

* free-running 50 MHz clock, rising at 0.2 us + k x 20 ns
vclk clk_drive 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 9.9n 20n)

* writes of 0, 12 and 31 across the edges at 0.6 us, 1.2 us and 1.8 us
* Code and enable change in the high half of the clock before each edge. The outputs
* start from the operating point, so the first write needs no wake-up time.
vwe we_drive 0 pwl(0 0 0.585u 0 0.5851u {vdd} 0.605u {vdd} 0.6051u 0
+ 1.185u 0 1.1851u {vdd} 1.205u {vdd} 1.2051u 0
+ 1.785u 0 1.7851u {vdd} 1.805u {vdd} 1.8051u 0)
vcode code 0 pwl(0 0 1.185u 0 1.1851u 12 1.785u 12 1.7851u 31)
xpins vdd code code0 code1 code2 code3 code4 code_pins

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.save v(clk_drive) v(we_drive) v(code) i(v.xbench.vidd) i(v.xbench.vitrim)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2.4u
let clk = v(clk_drive)
let we = v(we_drive)
let idd = i(v.xbench.vidd)
let code = v(code)
wrdata active.txt clk we idd code
.endc
.end
