alertbias supply sweep

.include ../cir/up_mirror.sp
.include ../cir/alertbias.sp
.include fixture.sp

* supply and reference
vdd vdd 0 {vdd}
vidd vdd vdd_macro 0
xsource vdd iref_source reference_source
viref iref_source iref 0

* awake
vpd pd_drive 0 0
rpd pd_drive pd 1k

xdut vdd_macro 0 iref pd out_up out_dn out_5u out_2u5 alertbias

* ammeters and loads
viup out_up load_up 0
vidn load_dn out_dn 0
vi5u load_5u out_5u 0
vi2u5 load_2u5 out_2u5 0
xloads vdd 0 load_up load_dn load_5u load_2u5 output_loads

.control
set num_threads=1
dc vdd 1.62 1.98 0.01

* output against the reference at each supply
let ratio_up = i(viup) / i(viref)
let ratio_dn = i(vidn) / i(viref)
let ratio_5u = 2 * i(vi5u) / i(viref)
let ratio_2u5 = 4 * i(vi2u5) / i(viref)

* spread over the whole sweep, never less than the end-to-end change
let dvdd_up = 100 * (vecmax(ratio_up) - vecmin(ratio_up)) / mean(ratio_up)
let dvdd_dn = 100 * (vecmax(ratio_dn) - vecmin(ratio_dn)) / mean(ratio_dn)
let dvdd_5u = 100 * (vecmax(ratio_5u) - vecmin(ratio_5u)) / mean(ratio_5u)
let dvdd_2u5 = 100 * (vecmax(ratio_2u5) - vecmin(ratio_2u5)) / mean(ratio_2u5)
let points = length(ratio_up)

echo "sweep_points = $&points"
echo "dvdd_up_pct = $&dvdd_up"
echo "dvdd_dn_pct = $&dvdd_dn"
echo "dvdd_5u_pct = $&dvdd_5u"
echo "dvdd_2u5_pct = $&dvdd_2u5"
.endc
.end
