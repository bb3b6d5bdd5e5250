# Supply current of the routed clock tree

## What failed

With the first routed netlist of `trim_ctrl` in the `active` bench, the awake supply current at tt rose from 69.2 uA to 97.3 uA at code 0 (`signoff sim signoff/alertbias.toml active --corner tt`, schematic with the extracted `up_core`, Yosys netlist before, routed netlist after). The row `active_current` (at most 120 uA) still held, but the logic then drew almost a third of the macro's current.

## Cause

The flow's tree builder picked `clkbuf_8` as the root and every level, and `clkbuf_16` as the sink buffer in its characterisation. Ten of these buffers, the four delay buffers among them, and a `bufinv_8` dummy load toggle on every edge of the free-running clock at 50 MHz. The extra 28 uA is about 310 fF switched every cycle at 1.8 V.

## Fix

`flow/config.mk` limits the tree to `clkbuf_2` and `clkbuf_4` (`CTS_BUF_LIST`), and the builder took `clkbuf_4` throughout. The awake current is now 85.4 uA at code 0, 16 uA over the Yosys netlist, and timing still closes at both corners with the same hold repair. The standard-cell area fell from 1010 um2 to 932 um2.

The dummy load and the four delay buffers remain. A tree built with `-delay_buffer_derate 0` kept all four delay buffers, and leaving out the dummy load (`-dont_use_dummy_load`) was not tried.
