* alertbias bench fixture

* share of full current a bandgap gives at a supply
* It gives nothing below 1.2 V and its full current from 1.5 V, so the
* reference and the replicas rise with the supply during a ramp.
.func ready(supply) {min(1, max(0, (supply - 1.2) / 0.3))}

* bandgap reference as a Norton source returned to vdd
.subckt reference_source vdd out
bref vdd out i = 10u * ready(v(vdd))
rnorton vdd out 20meg
cnorton vdd out 1p
.ends reference_source

* next-stage loads at the compliance point
* Each load is the next stage's diode, body on its own source, with 2 pF of gate
* load. A replica of the load at nominal current sets its bench supply so the
* output sits 0.45 V from its own rail, clamped between vss and vdd.
* Each diode's drain reaches the output through an ammeter of its own (vch_*),
* which reads the current in the diode's channel: the current the next stage
* copies. The pin ammeters of loaded_macro also carry the gate load's
* displacement current, so a sub-nanosecond move of a few microvolts at the pin
* shows there as a spike of tenths of a percent that the next stage never sees.
.subckt output_loads vdd vss iout_up iout_dn iout_5u iout_2u5

* sourced output into an NMOS diode
vch_up iout_up d_up 0
xload_up d_up iout_up src_up src_up sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cgate_up iout_up vss 2p
brep_up vss rep_up i = 10u * ready(v(vdd))
xrep_up rep_up rep_up vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
bsup_up src_up vss v = min(v(vdd), max(0, v(vdd) - 0.45 - v(rep_up)))

* sunk outputs into lvt PMOS diodes to the supply side
* A pfet_01v8 diode needs 1.27 V of VSG at ss_cold, more than the 1.17 V that
* 1.62 V leaves above 0.45 V, so its clamp would pull the output low.
vch_dn d_dn iout_dn 0
xload_dn d_dn iout_dn src_dn src_dn sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cgate_dn iout_dn vss 2p
brep_dn rep_dn vss i = 10u * ready(v(vdd))
xrep_dn rep_dn rep_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
bsup_dn src_dn vss v = min(v(vdd), max(0, 0.45 + v(vdd) - v(rep_dn)))

vch_5u d_5u iout_5u 0
xload_5u d_5u iout_5u src_5u src_5u sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cgate_5u iout_5u vss 2p
brep_5u rep_5u vss i = 5u * ready(v(vdd))
xrep_5u rep_5u rep_5u vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
bsup_5u src_5u vss v = min(v(vdd), max(0, 0.45 + v(vdd) - v(rep_5u)))

vch_2u5 d_2u5 iout_2u5 0
xload_2u5 d_2u5 iout_2u5 src_2u5 src_2u5 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
cgate_2u5 iout_2u5 vss 2p
brep_2u5 rep_2u5 vss i = 2.5u * ready(v(vdd))
xrep_2u5 rep_2u5 rep_2u5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
bsup_2u5 src_2u5 vss v = min(v(vdd), max(0, 0.45 + v(vdd) - v(rep_2u5)))

.ends output_loads

* trimmed output into an lvt PMOS diode held at the compliance point
* Its current follows the code, so the replica takes the current that the diode
* carries, and the diode sits 0.45 V above vss at every code.
.subckt trim_load vdd vss iout_trim
vsense load_node iout_trim 0
xload_trim load_node load_node src_trim src_trim sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cgate_trim iout_trim vss 2p
brep_trim rep_trim vss i = max(0, i(vsense))
xrep_trim rep_trim rep_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
crep_trim rep_trim vss 10f
bsup_trim src_trim vss v = min(v(vdd), max(0, 0.45 + v(vdd) - v(rep_trim)))
.ends trim_load

* the macro with its reference, ammeters and loads
* Currents read as i(v.xbench.viup) and the like, and inner nets as
* v(xbench.xdut.vgp). The reference returns to vdd, not to the macro's own
* supply pin, so idd excludes it. Each digital pin is driven through 1 kohm.
.subckt loaded_macro vdd pd_drive clk_drive rst_drive we_drive
+ code0_drive code1_drive code2_drive code3_drive code4_drive
vidd vdd vdd_macro 0
xsource vdd iref_source reference_source
viref iref_source iref 0
rpd pd_drive pd 1k
rclk clk_drive clk 1k
rrst rst_drive rst_n 1k
rwe we_drive trim_we 1k
rcode0 code0_drive trim_code0 1k
rcode1 code1_drive trim_code1 1k
rcode2 code2_drive trim_code2 1k
rcode3 code3_drive trim_code3 1k
rcode4 code4_drive trim_code4 1k
xdut vdd_macro 0 iref pd out_up out_dn out_5u out_2u5
+ clk rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 out_trim alertbias
vitrim load_trim out_trim 0
xload_trim vdd 0 load_trim trim_load
viup out_up load_up 0
vidn load_dn out_dn 0
vi5u load_5u out_5u 0
vi2u5 load_2u5 out_2u5 0
xloads vdd 0 load_up load_dn load_5u load_2u5 output_loads
.ends loaded_macro

* code pins from a code held as a voltage
* Bit k of round(v(code)) drives each pin at the supply, so a dc sweep of the
* code source runs the DAC through every code.
.subckt code_pins vdd code code0 code1 code2 code3 code4
bcode0 code0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bcode1 code1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode2 code2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode3 code3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode4 code4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
.ends code_pins
