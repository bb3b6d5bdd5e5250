alertbias dc operating point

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
op

* errors against the current entering iref
let iref_in = i(viref)
let up_signed = 100 * (i(viup) / iref_in - 1)
let dn_signed = 100 * (i(vidn) / iref_in - 1)
let five_signed = 100 * (i(vi5u) / (iref_in / 2) - 1)
let two_signed = 100 * (i(vi2u5) / (iref_in / 4) - 1)
let err_up = abs(up_signed)
let err_dn = abs(dn_signed)
let err_5u = abs(five_signed)
let err_2u5 = abs(two_signed)
let idd = 1e6 * i(vidd)
let iref_ua = 1e6 * iref_in

* headroom of the turnaround
let vgp = v(xdut.vgp)
let vds_feed_cascode = v(xdut.vgp) - v(xdut.xup.xfeed.vd_feed)

echo "iref_ua = $&iref_ua"
echo "err_up_pct = $&err_up"
echo "err_dn_pct = $&err_dn"
echo "err_5u_pct = $&err_5u"
echo "err_2u5_pct = $&err_2u5"
echo "dev_up_pct = $&up_signed"
echo "dev_dn_pct = $&dn_signed"
echo "dev_5u_pct = $&five_signed"
echo "dev_2u5_pct = $&two_signed"
echo "idd_ua = $&idd"
echo "vgp_v = $&vgp"
echo "vds_feed_cascode_v = $&vds_feed_cascode"
.endc
.end
