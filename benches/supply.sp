alertbias supply sweep

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_static.sp

* supply
vdd vdd 0 {vdd}

* awake, out of reset, code 12 on the pins
vpd pd_drive 0 0
vclk clk_drive 0 0
vrst rst_drive 0 {vdd}
vwe we_drive 0 0
vcode code 0 12
xpins vdd code code0 code1 code2 code3 code4 code_pins

xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro

.control
set num_threads=1
dc vdd 1.62 1.98 0.01

* output against the reference at each supply
let ratio_up = i(v.xbench.viup) / i(v.xbench.viref)
let ratio_dn = i(v.xbench.vidn) / i(v.xbench.viref)
let ratio_5u = 2 * i(v.xbench.vi5u) / i(v.xbench.viref)
let ratio_2u5 = 4 * i(v.xbench.vi2u5) / i(v.xbench.viref)
let ratio_trim = i(v.xbench.vitrim) / i(v.xbench.viref)

* spread over the whole sweep, never less than the end-to-end change
let dvdd_up = 100 * (vecmax(ratio_up) - vecmin(ratio_up)) / mean(ratio_up)
let dvdd_dn = 100 * (vecmax(ratio_dn) - vecmin(ratio_dn)) / mean(ratio_dn)
let dvdd_5u = 100 * (vecmax(ratio_5u) - vecmin(ratio_5u)) / mean(ratio_5u)
let dvdd_2u5 = 100 * (vecmax(ratio_2u5) - vecmin(ratio_2u5)) / mean(ratio_2u5)
let dvdd_trim = 100 * (vecmax(ratio_trim) - vecmin(ratio_trim)) / mean(ratio_trim)
let points = length(ratio_up)

echo "sweep_points = $&points"
echo "dvdd_up_pct = $&dvdd_up"
echo "dvdd_dn_pct = $&dvdd_dn"
echo "dvdd_5u_pct = $&dvdd_5u"
echo "dvdd_2u5_pct = $&dvdd_2u5"
echo "dvdd_trim_pct = $&dvdd_trim"
.endc
.end
