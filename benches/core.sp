alertbias up path with the drawn up core

* leaf blocks other than up_core, as schematics
.include ../cir/ref_cell.sp
.include ../cir/up_feed.sp
.include ../cir/dn_loop.sp
.include ../cir/div_array.sp
.include ../cir/pd_startup.sp
.include ../cir/trim_array.sp
.include ../cir/trim_loop.sp
.include ../cir/trim_drive.sp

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

* error of iout_up against the current entering iref
let iref_in = i(v.xbench.viref)
let up_signed = 100 * (i(v.xbench.viup) / iref_in - 1)
let err_up = abs(up_signed)
let iref_ua = 1e6 * iref_in
let vd_up_v = v(xbench.xdut.xup.xcore.vd_up)
let vdp_ref_v = v(xbench.xdut.xup.xcore.vdp_ref)

echo "iref_ua = $&iref_ua"
echo "err_up_pct = $&err_up"
echo "dev_up_pct = $&up_signed"
echo "vd_up_v = $&vd_up_v"
echo "vdp_ref_v = $&vdp_ref_v"
.endc
.end
