# Trim DAC in the error model

The model gives each code's current of `iout_trim` as 4 (1 + e0) (s + the sum of share x r over the steered sources), in LSB of Iref / 16. Here e0 is the sensed unit's residual plus its gds/ID times the trim loop's VDS error (offset plus output shift over gain), and r is the current of the quarter, the half or a segment over its share of the sensed unit. The `trim` and `trim_loop` block runs give these at each corner, and DNL and INL are taken from the code currents as the `trim` bench takes them. At ss_cold a block run of 100 fixed-seed samples of the trim and reference units with the kit's mismatch models gives the sigma of a unit, a half stack, a quarter stack and the reference group, and the model draws the DAC 10,000 times from them. The figures are in the model record (`make model`).

## Array run that would not converge

### What failed

The first `trim` block run held `vd_trim` at `vdn_ref` by a servo of gain 1000 on `gc_trim`, as the sink array's run does. At ss_cold it ran, but at tt and ff_hot ngspice's Newton steps failed at 28 of the 37 supply points and only its transient operating point went on, which the model bench refuses, so the bench exited with "source stepping failed" (model, `signoff sim signoff/alertbias.toml model --corner tt --samples 0`).

### Cause

The servo's loop passes the cascode, whose gate moves its source almost one for one, so a gain of 1000 on a weakly inverted lvt device overshoots from each point's starting values. The same failure came with every source steered out, so it is not a matter of any one source.

### Fix

The servo gain is 100, from 0.84 V, the middle of `gc_trim` over the grid. `vd_trim` then sits within 0.3 mV of its target, and the unit's terms are taken at zero VDS error from the 1 mV drain step, as for the other arrays. The three corners run without a fallback, and the model's systematic DNL and INL are within 0.0001 LSB of the `trim` bench's at each.

## Slow block runs

### What failed

The first `trim` run took 13 s a corner and the first mismatch run 57 s, against about 27 s for all the other decks of the model bench at ss_cold (ngspice run times of the decks in a `signoff sim signoff/alertbias.toml model --corner ss_cold --samples 0` folder).

### Cause

Three things cost most of it. The drivers' `vdump` replica in the array run made every supply point 20 times slower, and a dump gate at `vdd` 10 times. Each of the 11 steered cases cost 0.5 s over the sweep. In the mismatch run, a `let` and an `echo` for each of its 2,200 probes took about 30 s among the thousands of vectors of an operating point, and the cascodes and 200 samples took most of the rest.

### Fix

The dump gates of the sources steered out are held at 1 V, near `vdump`, since no source steered out is measured and none moves a shared node at DC. One segment stands for all seven, which differ by less than 2e-6 of a unit. The mismatch run writes its operating point once as an ASCII raw file, leaves the cascodes out (their threshold spread moves a unit's current by about 0.01% against the unit's own 0.28%) and takes 100 samples. The DAC adds about 3 s to the model bench at tt and ff_hot and about 9 s at ss_cold.

## Model record stopped at tt

### What failed

With the row `model_trim_tracking` in place, the model bench's run at tt exited with 1, so `make model` stopped before writing the record. The row was "not measured" at tt.

### Cause

`signoff sim` judges every row of the bench at the corner it is given, even a row whose own corners leave that corner out. The row is taken at ss_cold only, where the transistors' mismatch record is, so the bench prints its figure there alone. `signoff run` judges it at ss_cold only.

### Fix

The record accepts an exit status of 1 from a model run when every failing row is "not measured" and its own corners leave out the corner of the run. Any other failing row, or a failure with no row line, still stops the record.
