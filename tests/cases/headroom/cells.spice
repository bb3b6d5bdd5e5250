* leaf cells of a dc run

* up_core, extracted by Magic
.subckt up_core vdd vss vgn vgp ga_up gc_up pd_b iout_up
X0 vdd udiode ga_up vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=8
X1 vdp_ref vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=6.09 pd=42.58 as=6.09 ps=42.58 w=21 l=20
X2 utail_n pd_b utail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X4 ga_up udiode vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=8
X8 ga_up vdd sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=6.09 pd=42.58 as=0 ps=0 w=21 l=20
X13 ga_up vd_up utail vss sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58
+ as=1.015 ps=7.29 w=7 l=7
X14 utail vdp_ref udiode vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=2.03 ps=14.58 w=7 l=7
X25 vdd udiode udiode vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=8
X27 udiode udiode vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=8
X29 vgp pd_b vd_up vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw1 ga_up udiode 6.51945e-15
.ends up_core

.subckt up_feed vdd vss vgn vdn_ref vbp vgp ga_feed gc_feed
xunit1 vd_feed vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas1 vgp gc_feed vd_feed vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xtail1 ftail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_ref fdiode vdn_ref ftail ftail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xpair_feed ga_feed vd_feed ftail ftail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xload_ref fdiode fdiode vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_out ga_feed fdiode vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcc ga_feed vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
cw1 vd_feed vss 20f
.ends up_feed

.subckt dn_loop vdd vss vbp vdn_ref vd_dn ga_dn
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_ref mirror vdn_ref tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xin_sense ga_dn vd_dn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_out ga_dn mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp ga_dn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends dn_loop

.subckt trim_loop vdd vss vbp vtrim_ref vd_trim ga_trim
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_ref mirror vtrim_ref tail tail sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpair_trim ga_trim vd_trim tail tail sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmirror_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror_out ga_trim mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp ga_trim vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends trim_loop
