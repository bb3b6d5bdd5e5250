# Typing the routed netlist

## What failed

The first routed netlist of `trim_ctrl` (`6_final.v` of the OpenROAD flow, `make flow`) could not be typed for the `sleep` and `active` benches. `alertbias.gates` stopped at the clock tree's dummy load `clkload0` (`sky130_fd_sc_hd__bufinv_8`) with "pin Y is not connected". Had it gone on, the subcircuit would also have had its ports in the wrong order for `cir/alertbias.sp`.

## Cause

OpenROAD writes an instance's unconnected pins not at all, where Yosys writes them as empty (`.Q_N()`). The tree builder's dummy loads drive nothing, and the tie cell `conb_1` that holds the synchroniser's first input high leaves its `LO` output unused. From the kit's SPICE alone the typer cannot tell a forgotten input from an unused output, so it refused both.

OpenROAD also lists the ports in its own order (`clk_gated`, `rst_n`, `trim_we`, `steer`, `trim_code`), where the Yosys netlist keeps the RTL's order with `trim_code` ahead of `steer`.

## Fix

`alertbias.gates` now takes the kit's Liberty (`--liberty`). A pin that an instance leaves out floats on a node of its own only where the Liberty makes it an output of its cell, and a left-out input still stops the typer. The port order is given with `--ports`, and `alertbias.flow` passes the order in which `cir/alertbias.sp` instantiates the logic. The Yosys netlist types exactly as before (compared line by line with `build/rtl/trim_ctrl_gates.sp`).

The routed netlist is typed from the final database with every physical cell in it. Cells whose subcircuit in the kit's SPICE holds no device (the 15 tap cells and the fill cells) are left out with `--skip-empty`, and a count of them heads the file. Decap cells, diodes and every other cell with devices are typed, so their leakage counts in the benches. The stock sky130hd flow fills with `fill_*` cells only, so the present netlist holds no decap and no diode.
