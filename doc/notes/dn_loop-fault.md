# Swapped-input fault of the down loop

## What failed

The planted fault that swaps the gates of the down loop's input pair (`tests/faults/dn_loop_swapped_inputs.patch`) claimed to fail error_dn at every corner. It fails at tt (99.999%) and ff_hot (99.953%), and at every crossing of `make corners`, but error_dn reads 0.00026% at ss_cold (`signoff sim signoff/alertbias.toml dc --corner ss_cold --samples 0` on a patched copy, schematic with the extracted `up_core`).

## Cause

With the inputs swapped the loop's feedback is positive, and its balance point is still an operating point. The `dc` bench solves an operating point, and at ss_cold the solver lands on that balance point instead of a rail.

## Fix

The circuit is unchanged and the fault stays as it is, since signoff needs one failing corner to count it caught. The patch's first lines now say where it fails and why ss_cold passes. The second circuit fault, the feed loop's sense gate on the cascode's drain, fails error_up at all eight corners.

## After the standard-threshold input pair

With the down amplifier's pair changed to `pfet_01v8` W=100 L=1 (see `doc/notes/skewed-hot-headroom.md`), the swapped-input fault fails error_dn at all 17 corners of the grid, 99.966% to 100% (`signoff run signoff/corners.toml --only faults`, schematic with the extracted `up_core`). The operating point no longer settles on the positive loop's balance point at ss_cold.
