* alertbias 4:2:1 sink array

.subckt div_array vss vgn gc_dn vd_dn iout_dn iout_5u iout_2u5

* matched units, row order with end dummies
* nfet_01v8 L=20 table at ss_cold, VDS 0.25 V: 0.49 uA/um at gm/ID 8, same unit as the reference
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_dn1 vd_dn vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_5u1 vd_5u vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_dn2 vd_dn vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_2u5 vd_2u5 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_dn3 vd_dn vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_5u2 vd_5u vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_dn4 vd_dn vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode units, one per matched unit, with end dummies
* nfet_01v8_lvt L=4 table at 0.042 uA/um: gm/ID 26.6 (ss_cold) to 20.9 (ff_hot), gds/gm 0.006
* from 0.3 V to 0.6 V against 0.012 to 0.014 for W=10 L=1, so the divided drains move half as
* much when their outputs sit higher than iout_dn. The width keeps the unit in weak inversion,
* saturated at the 0.12 V left at ff_hot, and holds gc_dn low enough for the down loop's input
* pair. Longer units gain little, since the models give L=8 and L=16 about the same gds/gm.
xcas_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_dn1 iout_dn gc_dn vd_dn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_5u1 iout_5u gc_dn vd_5u vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_dn2 iout_dn gc_dn vd_dn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_2u5 iout_2u5 gc_dn vd_2u5 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_dn3 iout_dn gc_dn vd_dn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_5u2 iout_5u gc_dn vd_5u vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_dn4 iout_dn gc_dn vd_dn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcas_dummy2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire loads
cw1 vd_5u vss 8f
cw2 vd_2u5 vss 8f

.ends div_array
