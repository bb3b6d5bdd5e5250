# Datasheet test inputs

These are made-up inputs of the datasheet generator, typed in the layouts that its real inputs have. `runs/` stands for `build/signoff` after `make signoff` and `results/` for `doc/results`, with the model's two tables in the layout that `make model` writes. Their values are chosen so that every corner differs, and they come from no simulation. The tests add the waveform tables (wake, ramp, loop and compliance runs) from known analytic shapes before each generation.
