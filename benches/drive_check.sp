alertbias trim DAC steering drivers, block check

.include ../cir/trim_drive.sp

* supplies, block apart from its loads
vdd vdd 0 {vdd}
vblk vdd vdd_blk 0

* vbp from one unit's diode, shunted to vdd in sleep
* awake 0 to 5 us and from 25 us, asleep between
vpd pd_b 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd})
ibp vbp 0 pwl(0 2.5u 5u 2.5u 5.001u 0 25u 0 25.001u 2.5u)
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer bits: all rise at 2 us, fall at 3 us; even bits high again at 4 us into sleep
.param e=0.2n
vs_all steer_all 0 pwl(0 0 2u 0 {2u+e} {vdd} 3u {vdd} {3u+e} 0)
vs_even steer_even 0 pwl(0 0 2u 0 {2u+e} {vdd} 3u {vdd} {3u+e} 0 4u 0 {4u+e} {vdd})

xdrive vdd_blk 0 vbp pd_b steer_even steer_all steer_even steer_all steer_even steer_all steer_even steer_all steer_even
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8 trim_drive

* output node held at 0.5 V
vout iout 0 0.5

* switch pair and cascode sink per bit
* The sink saturates at 0.1 V and stops in sleep, as the cascode does.
.subckt pair vdd iout on off cd awake w=2 iu=2.5u
xon iout on cd 0 sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xoff vdd off cd 0 sky130_fd_pr__nfet_01v8 w={w} l=0.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
bsink cd 0 i = {iu} * v(awake) * tanh(max(v(cd), 0) / 0.05)
ccd cd 0 5f
rcd cd 0 1g
.ends pair
bawake awake 0 v = v(pd_b) / {vdd}
xpair0 vdd iout on0 off0 cd0 awake pair w=0.5 iu=0.625u
xpair1 vdd iout on1 off1 cd1 awake pair w=1 iu=1.25u
xpair2 vdd iout on2 off2 cd2 awake pair
xpair3 vdd iout on3 off3 cd3 awake pair
xpair4 vdd iout on4 off4 cd4 awake pair
xpair5 vdd iout on5 off5 cd5 awake pair
xpair6 vdd iout on6 off6 cd6 awake pair
xpair7 vdd iout on7 off7 cd7 awake pair
xpair8 vdd iout on8 off8 cd8 awake pair

* half levels of each gate, and the higher of the two gates in units of its level
bhon hon 0 v = {vdd} / 2
bhoff hoff 0 v = v(xdrive.vdump) / 2
bgate0 gate0 0 v = max(v(on0) / {vdd}, v(off0) / max(v(xdrive.vdump), 0.1))
bgate1 gate1 0 v = max(v(on1) / {vdd}, v(off1) / max(v(xdrive.vdump), 0.1))
bgate2 gate2 0 v = max(v(on2) / {vdd}, v(off2) / max(v(xdrive.vdump), 0.1))

.control
set num_threads=1
tran 0.1n 28u 0 2n

* levels awake
meas tran vdump_v find v(xdrive.vdump) at=1.9u
meas tran vdump_on_v find v(xdrive.vdump) at=2.9u
meas tran vdump_min_v min v(xdrive.vdump) from=2u to=4.5u
meas tran cd_off_quarter_v find v(cd0) at=1.9u
meas tran cd_off_half_v find v(cd1) at=1.9u
meas tran cd_off_seg_v find v(cd2) at=1.9u
meas tran cd_on_seg_v find v(cd2) at=2.9u
meas tran cd_min_seg_v min v(cd2) from=1.9u to=4.5u
meas tran cd_max_seg_v max v(cd2) from=1.9u to=4.5u
meas tran cd_min_quarter_v min v(cd0) from=1.9u to=4.5u
meas tran cd_min_half_v min v(cd1) from=1.9u to=4.5u

* make-before-break, gates at half their level
meas tran t_on_up when v(on2)=v(hon) rise=1 from=1.9u
meas tran t_off_down when v(off2)=v(hoff) fall=1 from=1.9u
meas tran t_off_up when v(off2)=v(hoff) rise=1 from=2.9u
meas tran t_on_down when v(on2)=v(hon) fall=1 from=2.9u
let overlap_rise_ns = 1e9 * (t_off_down - t_on_up)
let overlap_fall_ns = 1e9 * (t_on_down - t_off_up)
print overlap_rise_ns overlap_fall_ns
meas tran gate_min_quarter min v(gate0) from=1.9u to=4.9u
meas tran gate_min_half min v(gate1) from=1.9u to=4.9u
meas tran gate_min_seg min v(gate2) from=1.9u to=4.9u

* current awake, all off then all on
meas tran idd_off_ua avg i(vblk) from=1.5u to=1.9u
meas tran idd_on_ua avg i(vblk) from=2.5u to=2.9u
let idd_awake_off_ua = idd_off_ua * 1e6
let idd_awake_on_ua = idd_on_ua * 1e6
print idd_awake_off_ua idd_awake_on_ua

* sleep, steer high on even bits
meas tran sleep_on_even_max max v(on2) from=15u to=25u
meas tran sleep_off_even_max max v(off2) from=15u to=25u
meas tran sleep_on_odd_max max v(on3) from=15u to=25u
meas tran sleep_off_odd_max max v(off3) from=15u to=25u
meas tran sleep_vdump_v find v(xdrive.vdump) at=24.9u
meas tran idd_sleep avg i(vblk) from=24u to=24.9u
let idd_sleep_na = idd_sleep * 1e9
print idd_sleep_na

* wake, vdump to 90% of its level
let vdump90 = 0.9 * vdump_v
meas tran t_wake90 when v(xdrive.vdump)=vdump90 rise=1 from=25u
let wake_vdump_ns = (t_wake90 - 25u) * 1e9
print wake_vdump_ns
meas tran vdump_wake_v find v(xdrive.vdump) at=27.9u
.endc
.end
