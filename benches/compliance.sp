alertbias output compliance

.include ../cir/up_mirror.sp
.include ../cir/trim_dac.sp
.include ../cir/alertbias.sp
.include fixture.sp
.include trim_static.sp

* supply and reference
vdd vdd 0 {vdd}
xsource vdd iref_source reference_source
viref iref_source iref 0

* awake, out of reset, code 31 on the pins
vpd pd_drive 0 0
rpd pd_drive pd 1k
vclk clk 0 0
vrst rst_n 0 {vdd}
vwe trim_we 0 0
vcode code 0 31
xpins vdd code code0 code1 code2 code3 code4 code_pins

* outputs held by bench sources, each swept in turn
* iout_dn reaches its source through rdn, which the control section also sets
* to 1e15 ohm to leave the pin open (0.45 fA at 0.45 V) with 2 pF on it. A second
* macro for the open case cost 33 s of ngspice's device set-up at tt.
xdut vdd 0 iref pd out_up out_dn out_5u out_2u5 clk rst_n trim_we code0 code1 code2 code3 code4 out_trim alertbias
vup vdd out_up 0.45
rdn out_dn dn_held 1m
cdn out_dn 0 2p
vdn dn_held 0 0.45
v5u out_5u 0 0.45
v2u5 out_2u5 0 0.45
vtrim out_trim 0 0.45

.control
set num_threads=1

* iout_dn open and the divided pair at 1 V
alter rdn = 1e15
alter v5u dc = 1
alter v2u5 dc = 1
op
let open_5u = 100 * (-i(v5u) / (i(viref) / 2) - 1)
let open_2u5 = 100 * (-i(v2u5) / (i(viref) / 4) - 1)
echo "open_dn_5u_pct = $&open_5u"
echo "open_dn_2u5_pct = $&open_2u5"
alter rdn = 1m
alter v5u dc = 0.45
alter v2u5 dc = 0.45

* sweep each output from its compliance point to 1 V from its rail
set wr_singlescale
set wr_vecnames
foreach source vup vdn v5u v2u5 vtrim
  dc $source 0.45 1.0 0.05
  let iref = i(viref)
  let up = -i(vup)
  let dn = -i(vdn)
  let five = -i(v5u)
  let two = -i(v2u5)
  let trim = -i(vtrim)
  wrdata compliance_$source iref up dn five two trim
end
.endc
.end
