* alertbias trim logic, static stand-in

* The code pins set the switches at once, with no register, so dc sweeps and
* static benches choose the code from bench sources. Each bit still reaches
* the drivers through the kit's buffer cell, as from the real register.
.subckt trim_ctrl vdd vss clk_gated rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8

* decode the pins at half the supply
bupper upper vss v = u(v(trim_code2,vss) - v(vdd,vss)/2) + 2*u(v(trim_code3,vss) - v(vdd,vss)/2)
+ + 4*u(v(trim_code4,vss) - v(vdd,vss)/2)
bbit0 bit0 vss v = v(vdd,vss) * u(v(trim_code0,vss) - v(vdd,vss)/2)
bbit1 bit1 vss v = v(vdd,vss) * u(v(trim_code1,vss) - v(vdd,vss)/2)
bbit2 bit2 vss v = v(vdd,vss) * u(v(upper,vss) - 0.5)
bbit3 bit3 vss v = v(vdd,vss) * u(v(upper,vss) - 1.5)
bbit4 bit4 vss v = v(vdd,vss) * u(v(upper,vss) - 2.5)
bbit5 bit5 vss v = v(vdd,vss) * u(v(upper,vss) - 3.5)
bbit6 bit6 vss v = v(vdd,vss) * u(v(upper,vss) - 4.5)
bbit7 bit7 vss v = v(vdd,vss) * u(v(upper,vss) - 5.5)
bbit8 bit8 vss v = v(vdd,vss) * u(v(upper,vss) - 6.5)

* kit buffers
xbuf0 bit0 vss vss vdd vdd steer0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 vss vss vdd vdd steer1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 vss vss vdd vdd steer2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 vss vss vdd vdd steer3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 vss vss vdd vdd steer4 sky130_fd_sc_hd__buf_2
xbuf5 bit5 vss vss vdd vdd steer5 sky130_fd_sc_hd__buf_2
xbuf6 bit6 vss vss vdd vdd steer6 sky130_fd_sc_hd__buf_2
xbuf7 bit7 vss vss vdd vdd steer7 sky130_fd_sc_hd__buf_2
xbuf8 bit8 vss vss vdd vdd steer8 sky130_fd_sc_hd__buf_2

.ends trim_ctrl
