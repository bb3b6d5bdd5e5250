* alertbias trim DAC sources

.subckt trim_array vdd vss vgn gc_trim vd_trim iout_trim on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8

* matched units, row order with end dummies
* the NMOS unit of the reference and the sink array: nfet_01v8 L=20 table at ss_cold,
* VDS 0.25 V, 0.49 uA/um at gm/ID 8, so every source copies the reference's density
* The half and the quarter are two and four whole units in series on vgn, because a
* unit's drain split between cascodes shares by each cascode's drain voltage.
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg1 vd_seg1 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg2 vd_seg2 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_quarter_a quarter_1 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg3 vd_seg3 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_half_a half_mid vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_sense vd_trim vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_half_b vd_half vgn half_mid vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg4 vd_seg4 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_quarter_b quarter_2 vgn quarter_1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg5 vd_seg5 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_quarter_c quarter_3 vgn quarter_2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg6 vd_seg6 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_quarter_d vd_quarter vgn quarter_3 vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit_seg7 vd_seg7 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascodes on gc_trim, one current density
* nfet_01v8_lvt L=4 at 0.1 uA/um, a quarter of the sink array's width: still weak
* inversion (gm/ID 21 to 27), gds/gm 0.006 from 0.3 V to 0.6 V, so a cascode drain that
* moves by the switch's drop or the output's swing moves its unit's drain by a few mV at
* most. The narrow gates leave about 6 pF on gc_trim, which the loop's tail charges from
* vss in 0.3 us at wake-up where the full width took 1.5 us. The half and the quarter
* take half and a quarter of the width at half and a quarter of the current.
xcas_dummy1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_sense cd_sense gc_trim vd_trim vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg1 cd_seg1 gc_trim vd_seg1 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg2 cd_seg2 gc_trim vd_seg2 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg3 cd_seg3 gc_trim vd_seg3 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg4 cd_seg4 gc_trim vd_seg4 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg5 cd_seg5 gc_trim vd_seg5 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg6 cd_seg6 gc_trim vd_seg6 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_seg7 cd_seg7 gc_trim vd_seg7 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcas_half cd_half gc_trim vd_half vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=4 ad=3.625 as=3.625 pd=25.58 ps=25.58
xcas_quarter cd_quarter gc_trim vd_quarter vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=4 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xcas_dummy2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* sensed source, always in the output
* A switch held on gives its cascode drain the same drop to iout_trim as a steered source.
xsw_sense iout_trim vdd cd_sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pairs, output and dump
* nfet_01v8 L=0.5 at one density: W=2 passes 2.5 uA with a few mV of drop at a VGS of 1.1 V.
* The dump is vdd itself, and the dump switch's gate high level is vdump, which holds a
* cascode drain steered off near 0.5 V.
xon_quarter iout_trim on0 cd_quarter vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_quarter vdd off0 cd_quarter vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon_half iout_trim on1 cd_half vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_half vdd off1 cd_half vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_seg1 iout_trim on2 cd_seg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg1 vdd off2 cd_seg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_seg2 iout_trim on3 cd_seg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg2 vdd off3 cd_seg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_seg3 iout_trim on4 cd_seg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg3 vdd off4 cd_seg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_seg4 iout_trim on5 cd_seg4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg4 vdd off5 cd_seg4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_seg5 iout_trim on6 cd_seg5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg5 vdd off6 cd_seg5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_seg6 iout_trim on7 cd_seg6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg6 vdd off7 cd_seg6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_seg7 iout_trim on8 cd_seg7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_seg7 vdd off8 cd_seg7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode drain reservoirs
* A switch that opens pulls its channel charge out of the cascode drain, and on the bare
* node (about 15 fF) that dip sent the cascode into triode and its unit's drain into vgn,
* and the sunk outputs' pin currents moved 1.8% within a nanosecond. With 290 fF of MIM on
* each drain the trim_step bench at ss_cold_highv shows the switch edge moving a drain by
* 3 mV at most, and the drain's own move between dump (0.60 V) and output (0.45 V) done
* within about 70 ns of the write.
xres_quarter cd_quarter vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_half cd_half vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg1 cd_seg1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg2 cd_seg2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg3 cd_seg3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg4 cd_seg4 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg5 cd_seg5 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg6 cd_seg6 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg7 cd_seg7 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* wire loads
cw_vd_trim vd_trim vss 10f
cw_iout iout_trim vss 40f
cw_cd_quarter cd_quarter vss 5f
cw_cd_half cd_half vss 5f
cw_cd_seg1 cd_seg1 vss 5f
cw_cd_seg2 cd_seg2 vss 5f
cw_cd_seg3 cd_seg3 vss 5f
cw_cd_seg4 cd_seg4 vss 5f
cw_cd_seg5 cd_seg5 vss 5f
cw_cd_seg6 cd_seg6 vss 5f
cw_cd_seg7 cd_seg7 vss 5f

.ends trim_array
