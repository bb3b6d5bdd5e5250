alertbias dc operating point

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
op

* errors against the current entering iref
let iref_in = i(v.xbench.viref)
let up_signed = 100 * (i(v.xbench.viup) / iref_in - 1)
let dn_signed = 100 * (i(v.xbench.vidn) / iref_in - 1)
let five_signed = 100 * (i(v.xbench.vi5u) / (iref_in / 2) - 1)
let two_signed = 100 * (i(v.xbench.vi2u5) / (iref_in / 4) - 1)
let trim_signed = 100 * (i(v.xbench.vitrim) / iref_in - 1)
let err_up = abs(up_signed)
let err_dn = abs(dn_signed)
let err_5u = abs(five_signed)
let err_2u5 = abs(two_signed)
let err_trim = abs(trim_signed)
let idd = 1e6 * i(v.xbench.vidd)
let iref_ua = 1e6 * iref_in

* reference pin and drain
let viref = v(xbench.iref)
let vdn_ref = v(xbench.xdut.vdn_ref)

* headroom of the turnaround
let vgp = v(xbench.xdut.vgp)
let vds_feed_cascode = v(xbench.xdut.vgp) - v(xbench.xdut.xup.xfeed.vd_feed)

* distance of each output from its own rail
let vc_up = v(vdd) - v(xbench.out_up)
let vc_dn = v(xbench.out_dn)
let vc_5u = v(xbench.out_5u)
let vc_2u5 = v(xbench.out_2u5)
let vc_trim = v(xbench.out_trim)

echo "iref_ua = $&iref_ua"
echo "err_up_pct = $&err_up"
echo "err_dn_pct = $&err_dn"
echo "err_5u_pct = $&err_5u"
echo "err_2u5_pct = $&err_2u5"
echo "err_trim_pct = $&err_trim"
echo "dev_up_pct = $&up_signed"
echo "dev_dn_pct = $&dn_signed"
echo "dev_5u_pct = $&five_signed"
echo "dev_2u5_pct = $&two_signed"
echo "dev_trim_pct = $&trim_signed"
echo "idd_ua = $&idd"
echo "viref_v = $&viref"
echo "vdn_ref_v = $&vdn_ref"
echo "vgp_v = $&vgp"
echo "vds_feed_cascode_v = $&vds_feed_cascode"
echo "vc_up_v = $&vc_up"
echo "vc_dn_v = $&vc_dn"
echo "vc_5u_v = $&vc_5u"
echo "vc_2u5_v = $&vc_2u5"
echo "vc_trim_v = $&vc_trim"

* list every device by its full path for the amplifier headroom
* The listing goes to a file of its own, because its "model = ..." lines would
* read as figures in the log.
set altshow
show m : vds vdsat > headroom.txt
.endc
.end
