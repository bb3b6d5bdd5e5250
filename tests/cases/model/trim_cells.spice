* Trim DAC blocks of the model's tests, in the layout of a signoff cell list
* ref_cell
.subckt ref_cell vdd vss vgn vdn_ref vbp pd_b
xref1 vdn_ref vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2 vdn_ref vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3 vdn_ref vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref4 vdn_ref vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcas1 vgn vgn vdn_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2 vgn vgn vdn_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas3 vgn vgn vdn_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas4 vgn vgn vdn_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xleg vleg_d vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlegcas vleg_c vgn vleg_d vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw vbp pd_b vleg_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw1 vleg_d vss 2f
cw2 vleg_c vss 3f
.ends ref_cell
* trim_array
.subckt trim_array vdd vss vgn gc_trim vd_trim iout_trim on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8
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
xsw_sense iout_trim vdd cd_sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xres_quarter cd_quarter vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_half cd_half vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg1 cd_seg1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg2 cd_seg2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg3 cd_seg3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg4 cd_seg4 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg5 cd_seg5 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg6 cd_seg6 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xres_seg7 cd_seg7 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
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
* trim_loop
.subckt trim_loop vdd vss vbp vdn_ref vd_trim ga_trim
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfilter vdn_ref vdn_ref_local vss sky130_fd_pr__res_high_po_0p35 l=95
xfilter_cap vdn_ref_local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xin_ref mirror vdn_ref_local tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xin_sense ga_trim vd_trim tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=10 ad=0.638 as=0.638 pd=5.78 ps=5.78
xload_out ga_trim mirror vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=10 ad=0.638 as=0.638 pd=5.78 ps=5.78
xcomp ga_trim vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw1 tail vss 4f
cw2 mirror vss 3f
.ends trim_loop
