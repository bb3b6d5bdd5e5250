alertbias power-down current

.include ../cir/up_mirror.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply
vdd vdd 0 {vdd}

* asleep throughout
vpd pd_drive 0 {vdd}

xbench vdd pd_drive loaded_macro

.save i(v.xbench.vidd)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a failed operating point would turn silently into a transient one, so the
* sleep current is the average of the last 5 us of a 20 us transient
tran 50n 20u
let idd = i(v.xbench.vidd)
wrdata sleep.txt idd
.endc
.end
