* alertbias up core

.subckt up_core vdd vss vgn vgp ga_up gc_up pd_b iout_up leg_top

* reference units
* pfet_01v8_lvt L=20 table at ss_cold, VSD 0.25 V: 0.106 uA/um at gm/ID 8, so W=21 carries
* 2.5 uA at gm/ID 7.6 in 420 um2, which gives 0.27 mV sigma(VT) for the 4-unit group
xref1 vdp_ref vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xref2 vdp_ref vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xref3 vdp_ref vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xref4 vdp_ref vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58

* self-cascode units
* pfet_01v8_lvt L=0.5 table at 0.25 uA/um: gm/ID 14 to 18, VSG 0.23 V (ff_hot) to 0.66 V (ss_cold).
* W=10 L=0.5 in weak inversion sets vdp_ref VDD - 0.25 V (ss_cold) to VDD - 0.36 V (ff_hot),
* where the reference units have gds/ID of 0.41 /V to 0.32 /V
xself1 vgp vgp vdp_ref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xself2 vgp vgp vdp_ref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xself3 vgp vgp vdp_ref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xself4 vgp vgp vdp_ref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror units
xmir1 vd_up vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xmir2 vd_up vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xmir3 vd_up vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xmir4 vd_up vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58

* row-end dummies
xdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdum2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdum3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdum4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.58 ps=42.58

* output cascode, n-well on vd_up
* pfet_01v8_lvt L=0.35 table at 0.125 uA/um: VSG 0.07 V (ff_hot) to 0.54 V (ss_cold).
* Minimum length is used for its threshold roll-off. VSG is 0.54 V at ss_cold and 0.58 V at
* sf, -40 C, which leaves gc_up 0.18 V and 0.10 V above the floor of the amplifier output.
* The same roll-off leaves it a VSG of 0.1 V at ff_hot, so it cannot block the mirror in sleep.
xcas1 iout_up gc_up vd_up vd_up sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas2 iout_up gc_up vd_up vd_up sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas3 iout_up gc_up vd_up vd_up sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas4 iout_up gc_up vd_up vd_up sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sleep drain tie
* The output cascode still conducts at VSG = 0 at ff_hot, so in sleep this switch ties
* vd_up to the top of the start-up leg, which holds vd_up 0.48 V to 0.69 V below vdd over the
* grid, so the four cascodes pass under 0.1 nA. Tied to vgp, vd_up sat only
* 0.21 V below vdd and the four cascodes passed 77 nA at ff_hot and 0.3 uA at fs, 85 C.
* The mirror units' sleep current joins the leg's, so the supply current does not rise.
* Standard-VT with its gate at vdd when awake, it leaks femtoamperes into leg_top.
xtie leg_top pd_b vd_up vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* nfet_01v8 L=7 table at 0.36 uA/um: gm/ID 11.7 (ff_hot) to 15.2 (ss_cold), 49 um2 each.
* A small pair keeps its gate load off vd_up, which sets the second pole.
* vd_up drives the output side, so vd_up rising pulls ga_up down
xpair_ref udiode vdp_ref utail vss sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpair_up ga_up vd_up utail vss sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* mirror loads
* pfet_01v8_lvt L=8 table at 0.063 uA/um: VSG 0.44 V (ff_hot) to 0.80 V (ss_cold), gds/ID
* 0.02 /V, which follows VDD - gc_up to within 25 mV at every corner
xload_ref udiode udiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_out ga_up udiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, 5 uA, opened in sleep
xsw utail pd_b utail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 utail_n vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail2 utail_n vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensation, 1.6 pF
xcc ga_up vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends up_core
