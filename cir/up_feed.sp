* alertbias up feed

.subckt up_feed vdd vss vgn vdn_ref vbp vgp ga_feed gc_feed

* feed units, the reference unit
xunit1 vd_feed vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit2 vd_feed vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit3 vd_feed vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit4 vd_feed vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* feed cascode
* nfet_01v8_lvt L=0.5 table at 0.016 uA/um: gm/ID 22 (ff_hot) to 33 (ss_cold), VGS 0.27 V
* to 0.45 V without body effect. Deep weak inversion keeps gc_feed low enough above vd_feed
* for the lvt pair to stay saturated.
xcas1 vgp gc_feed vd_feed vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xcas2 vgp gc_feed vd_feed vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xcas3 vgp gc_feed vd_feed vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xcas4 vgp gc_feed vd_feed vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6

* amplifier tail, 5 uA
xtail1 ftail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2 ftail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* pfet_01v8 L=1 at 0.025 uA/um with its n-well on ftail, as in the down loop: gm/ID 16 to 21.5,
* gds/ID 0.05 to 0.066 /V. Its VSG less the feed cascode's VGS keeps the sense device 320 mV
* above saturation at fs, 85 C, 1.62 V, where an lvt pair was 11 mV inside triode.
* vd_feed drives the output side, so vd_feed rising pulls ga_feed down.
xpair_ref fdiode vdn_ref ftail ftail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xpair_feed ga_feed vd_feed ftail ftail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* mirror loads
* nfet_01v8 L=10 table at 0.36 uA/um: VGS 0.66 V (ff_hot) to 0.74 V (ss_cold), which sits
* 28 mV to 49 mV below gc_feed, inside the 50 mV that keeps the systematic offset small
xload_ref fdiode fdiode vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_out ga_feed fdiode vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58

* compensation, 0.65 pF
* sized on the loop gain by Tian's method for 60 deg or more at every corner and crossing
xcc ga_feed vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* wire loads
cw1 vd_feed vss 20f
cw2 ftail vss 5f
cw3 fdiode vss 5f

.ends up_feed
