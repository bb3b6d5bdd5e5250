* alertbias trim logic, d_cosim view

* The register runs as the Icarus image of rtl/trim_ctrl.sv (make rtl). Icarus
* keeps the declared port order and hands each vector over MSB first, so the
* inputs are clk_gated rst_n trim_we trim_code4..trim_code0 and the outputs
* steer8..steer0. Writing the codes 1, 2, 4, 8, 16, 3, 31, 0, 21, 10 and 17
* through this order read back every steer bit as decoded.
.subckt trim_ctrl vdd vss clk_gated rst_n trim_we trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8

* pins to logic at half the supply
* Both thresholds sit at one level, because an unknown between them reads as an
* edge on clk_gated and rst_n in the register. The bridges measure from ground,
* where every bench holds vss.
.model trim_pins adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ain [clk_gated rst_n trim_we trim_code4 trim_code3 trim_code2 trim_code1 trim_code0]
+ [clk_d rst_d we_d code4_d code3_d code2_d code1_d code0_d] trim_pins

* register
.model trim_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]
aregister [clk_d rst_d we_d code4_d code3_d code2_d code1_d code0_d]
+ [steer8_d steer7_d steer6_d steer5_d steer4_d steer3_d steer2_d steer1_d steer0_d] trim_register

* logic to the buffer inputs
.model trim_levels dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
aout [steer0_d steer1_d steer2_d steer3_d steer4_d steer5_d steer6_d steer7_d steer8_d]
+ [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8] trim_levels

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
