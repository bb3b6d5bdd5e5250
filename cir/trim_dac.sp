* alertbias trim DAC

.subckt trim_dac vdd vss vgn vdn_ref vbp pd_b gc_trim steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 iout_trim

* sources and steering pairs
xarray vdd vss vgn gc_trim vd_trim iout_trim on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8 trim_array

* loop amplifier
xloop vdd vss vbp vdn_ref vd_trim gc_trim trim_loop

* steering drivers
xdrive vdd vss vbp pd_b steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 on0 on1 on2 on3 on4 on5 on6 on7 on8 off0 off1 off2 off3 off4 off5 off6 off7 off8 trim_drive

* wire loads
* gc_trim runs along the nine cascodes, vd_trim to the amplifier
cw_gc_trim gc_trim vss 15f
cw_vd_trim vd_trim vss 10f

.ends trim_dac
