# Trim loop load off its cascode gate

## What failed

The trim loop's mirror load (`nfet_01v8` W=3 L=8, as in the down loop) was sized so that its VGS matches `gc_trim`, which is the plan's rule for a loop amplifier: the load's diode and its output device then sit at the same VDS, and the pair works at no systematic offset. When the trim cascodes were narrowed from W=100 to W=25 (for the code-step kick and wake-up, `doc/notes/trim-step-kicks.md`), `gc_trim` rose from about 0.78 V to 0.81 V to 0.87 V, and the load's diode sat 47 mV (fs_cold_highv) to 88 mV (sf_hot) below it over the 17 corners of the grid, against the 50 mV of the rule. An operating point of the `dc` bench at every corner (`signoff sim signoff/corners.toml dc`, schematic, with `gc_trim` and the load's `mirror` node printed) gave these figures. `error_trim` was still met (0.011% at worst), because the loop's gain hides most of the offset.

## Fix

A sweep of the load's size on the same operating points:

| Load (W/L) | gc_trim less the diode's VGS over five corners |
|---|---|
| 3/8 | +49 mV to +88 mV |
| 3/10 | +26 mV to +56 mV |
| 2.5/10 | +2 mV to +24 mV |
| 2.2/10 | -17 mV to 0 mV |
| 2/10 | -32 mV to -19 mV |
| 2/12 | -63 mV to -57 mV |

W=2.2 L=10 was kept. Over the whole grid it sits within 21 mV of `gc_trim` (-20 mV at fs_cold_highv), `error_trim` is at most 0.003%, the load's saturation margin at least 495 mV and the pair's 187 mV.
