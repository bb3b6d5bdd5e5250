# trim_ctrl timing constraints

# Take the period from the caller when one is set
# The sign-off period is 20 ns (50 MHz). Only the fmax search of alertbias.flow sets another.
if {[info exists ::trim_period_ns]} {
  set period $::trim_period_ns
} else {
  set period 20.0
}

# Define the clock
# clk_gated is the pin clock inverted, so every register and the latch's closing edge
# fall on the falling edge of clk_gated.
create_clock -name clk_gated -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk_gated]
set_clock_uncertainty -setup 0.2 [get_clocks clk_gated]
set_clock_uncertainty -hold 0.05 [get_clocks clk_gated]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set the drivers and loads
# pd_startup's clock NOR gives edges near 0.2 ns at tt, 0.4 ns leaves room for ss.
# Each steer output drives one trim_drive_bit: its slow L=4 inverter and two gates of
# the output stage, about 80 fF of gate with the wire on top.
set data_inputs [get_ports {trim_we trim_code[*]}]
set_input_transition 0.4 [get_ports clk_gated]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n trim_we trim_code[*]}]
set_load 0.1 [get_ports {steer[*]}]

# Budget the write inputs
# trim_we and trim_code come from a register of the chip on the rising edge of clk, which
# is the falling edge of clk_gated. Its clock-to-q and route take under 2 ns at ss, and
# 40% of the period also covers the skew between the chip's tree and pd_startup's NOR
# and a few gates of logic ahead of the pins. The least delay of 0 counts on the launching
# register's clock-to-q (0.18 ns for dfrtp_1 at ff, -40 C) to cover the NOR's delay from
# clk to clk_gated.
set_input_delay -clock clk_gated -clock_fall -max [expr {0.4 * $period}] $data_inputs
set_input_delay -clock clk_gated -clock_fall -min 0.0 $data_inputs

# Bound the reset
# rst_n is asynchronous and reaches only the two synchroniser stages, which retime its
# release, so its removal is not timed. The bound keeps its assertion within half a
# period of both stages.
set_input_delay -clock clk_gated -clock_fall 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.5 * $period}]
set_false_path -hold -from [get_ports rst_n]

# Time the switch outputs
# steer feeds static switch drivers that sample nothing, so it only has to settle within
# the cycle that launched it.
set_output_delay -clock clk_gated -clock_fall -max 0.0 [get_ports {steer[*]}]
set_output_delay -clock clk_gated -clock_fall -min 0.0 [get_ports {steer[*]}]
