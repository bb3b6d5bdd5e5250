# Staleness of the model record near zero

## What failed

After `make model` on the final design, `make datasheet` marked every row of the model record stale. The record's `tran_err_up_pct` at ff_hot was 1.9666e-5 % and the `dc` bench's `dev_up_pct` 1.9639e-5 %, a relative difference of 0.14% against the 0.1% that the check allowed.

## Cause

The model bench takes its transistor errors from a supply sweep and the `dc` bench from an operating point. Both are right to the solver's tolerance, which on an error of 2e-5 % is a relative difference of a tenth of a percent.

## Fix

A transistor error of the model record also agrees when it lies within 1e-6 percentage points of the sign-off run's, which is 37 times the spread seen and far below any change of the design. The datasheet and the README state the floor, and a test holds it in both directions. The other records are compared without a floor, because they repeat the sign-off run's own analyses.
