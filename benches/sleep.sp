alertbias power-down current

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include ../build/flow/trim_ctrl_routed.sp
.include fixture.sp

* supply
vdd vdd 0 {vdd}

* reset released at 0.1 us
vrst rst_drive 0 pwl(0 0 0.1u 0 0.1001u {vdd})

* clock bursts, each from two sources in series
* Six edges from 0.2 us: two release the reset, the fourth takes the write and
* the fifth loads the switches. The clock then idles low until 54.79 us and runs
* the last 10 periods, so the supply is averaged over whole periods of a clocked
* pin. Each clocked period costs about 35 time steps; 50 periods took half the
* run's time steps.
vclk_write clk_drive clk_idle pulse(0 {vdd} 0.2u 0.1n 0.1n 9.9n 20n 6)
vclk_sleep clk_idle 0 pulse(0 {vdd} 54.79u 0.1n 0.1n 9.9n 20n)

* one write across the fourth edge, changing in the high half of the clock
vwe we_drive 0 pwl(0 0 0.245u 0 0.2451u {vdd} 0.265u {vdd} 0.2651u 0)

* awake to 5 us, then asleep to 55 us
* The outputs' currents decay as their nodes discharge through leakage alone,
* so the smallest settle slowest. After 50 us they still fall by 1% to 6% in
* 10 us at 85 C, and by a quarter at -40 C where they are below 0.3 nA.
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd})

* one macro, run once at each code
* Three macros in one deck took 130 s at tt, almost all of it in setting up the
* kit's cells, whose cost grows faster than their count (10 s for one macro,
* 64 s for two). One macro run three times, with the code source altered between
* runs, repeats the same reset, write and sleep at codes 0, 12 and 31.
vcode code 0 dc 0
xpins vdd code code0 code1 code2 code3 code4 code_pins
xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.save v(xbench.pd) v(clk_drive) i(v.xbench.vidd)
+ i(v.xbench.viup) i(v.xbench.vidn) i(v.xbench.vi5u) i(v.xbench.vi2u5) i(v.xbench.vitrim)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps up to 0.5 us: the 50 ns print step held the long sleep to 50 ns steps
foreach code 0 12 31
  alter vcode dc = $code
  tran 50n 55u 0 0.5u
  let pd = v(xbench.pd)
  let clk = v(clk_drive)
  let idd = i(v.xbench.vidd)
  let up = i(v.xbench.viup)
  let dn = i(v.xbench.vidn)
  let five = i(v.xbench.vi5u)
  let two = i(v.xbench.vi2u5)
  let trim = i(v.xbench.vitrim)
  wrdata sleep_{$code}.txt pd clk idd up dn five two trim
end
.endc
.end
