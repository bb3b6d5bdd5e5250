alertbias power-down current

.include ../cir/up_mirror.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply and reference
vdd vdd 0 {vdd}
vidd vdd vdd_macro 0
xsource vdd iref_source reference_source
viref iref_source iref 0

* asleep throughout
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k

xdut vdd_macro 0 iref pd out_up out_dn out_5u out_2u5 alertbias

* ammeters and loads
viup out_up load_up 0
vidn load_dn out_dn 0
vi5u load_5u out_5u 0
vi2u5 load_2u5 out_2u5 0
xloads vdd 0 load_up load_dn load_5u load_2u5 output_loads

.save i(vidd)

* trapezoidal integration lets the reference drift in long transients
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a failed operating point would turn silently into a transient one, so the
* sleep current is the average of the last 5 us of a 20 us transient
tran 50n 20u
let idd = i(vidd)
wrdata sleep.txt idd
.endc
.end
