* alertbias trim DAC steering drivers

* one bit's driver
* Logic runs at L=0.5 on standard-VT devices: nfet_01v8 leaks a few pA/um at ff_hot
* there, so the nine drivers leak well under a nA in sleep, and every edge still takes
* well under a ns.
.subckt trim_drive_bit vdd vss vdump enable steer on off

* delay steer
* A slow inverter charges the MOS capacitors, so steer_late lags steer by a few ns
* and gives the make-before-break overlap. Both capacitors see half the swing each in
* inversion, so rising and falling edges match.
xslowp late_b steer vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xslown late_b steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcapn vss late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapp vdd late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatep steer_late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlaten steer_late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output gate, on = enable and (steer or steer_late)
* OAI21 then an inverter, so the output switch closes on the first edge of steer
* and opens only on the late one.
xonpa on_1 steer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xonpb on_b steer_late on_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xonpc on_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonna on_b steer on_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonnb on_b steer_late on_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonnc on_2 enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonp on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump gate, off = enable and not (steer and steer_late)
xboth_pa both_b steer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_pb both_b steer_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_na both_b steer both_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboth_nb both_1 steer_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpa off_b both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpb off_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffna off_b both_b off_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffnb off_1 enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump gate driver on vdump
* Its source sits on vdump and its well on vdd, so it pulls off up to vdump only and
* stays cut off with off_b at vdd.
xoffp off off_b vdump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn off off_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends trim_drive_bit


.subckt trim_drive vdd vss vbp pd_b steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8

* dump gate level
* One unit of vbp feeds a replica of the segment dump switch stacked on a diode that
* stands for the cascode drain, so vdump sits one switch VGS above 0.5 V and a
* source steered off holds its drain near 0.5 V. In sleep vbp goes to vdd and the
* replica discharges vdump.
xvdump_src vdump vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvdump_sw vdump vdump rep_cd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvdump_cd rep_cd rep_cd vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vdump reservoir
* About 0.8 pF holds vdump within tens of mV when all seven segments' dump gates
* charge at once, and still fills from 2.5 uA in about 0.4 us at wake-up.
xvdump_cap vss vdump vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable buffer
* Each step switches 36 gates of the drivers, which kicked a shared pd_b by 19 mV and
* with it the shunts on gc_up and vbp, so the sourced output moved by 1%. The drivers
* take pd_b through two inverters of their own instead.
xenbp enable_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenbn enable_b pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenp enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit drivers, quarter, half, then segments 1 to 7
xbit0 vdd vss vdump enable steer0 on0 off0 trim_drive_bit
xbit1 vdd vss vdump enable steer1 on1 off1 trim_drive_bit
xbit2 vdd vss vdump enable steer2 on2 off2 trim_drive_bit
xbit3 vdd vss vdump enable steer3 on3 off3 trim_drive_bit
xbit4 vdd vss vdump enable steer4 on4 off4 trim_drive_bit
xbit5 vdd vss vdump enable steer5 on5 off5 trim_drive_bit
xbit6 vdd vss vdump enable steer6 on6 off6 trim_drive_bit
xbit7 vdd vss vdump enable steer7 on7 off7 trim_drive_bit
xbit8 vdd vss vdump enable steer8 on8 off8 trim_drive_bit

.ends trim_drive
