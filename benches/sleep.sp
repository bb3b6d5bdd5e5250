alertbias power-down current

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include ../build/rtl/trim_ctrl_gates.sp
.include fixture.sp

* supply
vdd vdd 0 {vdd}

* reset released at 0.1 us
vrst rst_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})

* clock bursts, each from two sources in series
* Six edges from 0.2 us: two release the reset, the fourth takes the write and
* the fifth loads the switches. The clock then idles low until 53.99 us and runs
* the last 50 periods, so the supply is averaged over whole periods of a clocked
* pin. A longer burst costs about 20 time steps a period in each of three macros.
vclk_write clk_drive clk_idle pulse(0 {vdd} 0.2u 0.1n 0.1n 9.9n 20n 6)
vclk_sleep clk_idle 0 pulse(0 {vdd} 53.99u 0.1n 0.1n 9.9n 20n)

* one write across the fourth edge, changing in the high half of the clock
vwe we_drive 0 pwl(0 0 0.245u 0 0.2451u {vdd} 0.265u {vdd} 0.2651u 0)

* awake to 5 us, then asleep to 55 us
* The outputs' currents decay as their nodes discharge through leakage alone,
* so the smallest settle slowest. After 50 us they still fall by 1% to 6% in
* 10 us at 85 C, and by a quarter at -40 C where they are below 0.3 nA.
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd})

* one macro at each code, its pins tied to the rails
xbench_0 vdd pd_drive clk_drive rst_drive we_drive 0 0 0 0 0 loaded_macro
xbench_12 vdd pd_drive clk_drive rst_drive we_drive 0 0 vdd vdd 0 loaded_macro
xbench_31 vdd pd_drive clk_drive rst_drive we_drive vdd vdd vdd vdd vdd loaded_macro

.save v(xbench_12.pd) v(clk_drive)
+ i(v.xbench_0.vidd) i(v.xbench_12.vidd) i(v.xbench_31.vidd)
+ i(v.xbench_12.viup) i(v.xbench_12.vidn) i(v.xbench_12.vi5u) i(v.xbench_12.vi2u5)
+ i(v.xbench_0.vitrim) i(v.xbench_12.vitrim) i(v.xbench_31.vitrim)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 55u
let pd = v(xbench_12.pd)
let clk = v(clk_drive)
let idd_0 = i(v.xbench_0.vidd)
let idd_12 = i(v.xbench_12.vidd)
let idd_31 = i(v.xbench_31.vidd)
let up = i(v.xbench_12.viup)
let dn = i(v.xbench_12.vidn)
let five = i(v.xbench_12.vi5u)
let two = i(v.xbench_12.vi2u5)
let trim_0 = i(v.xbench_0.vitrim)
let trim_12 = i(v.xbench_12.vitrim)
let trim_31 = i(v.xbench_31.vitrim)
wrdata sleep.txt pd clk idd_0 idd_12 idd_31 up dn five two trim_0 trim_12 trim_31
.endc
.end
