# Datasheet test inputs

These are made-up inputs of the datasheet generator, typed in the layouts that its real inputs have. `runs/` stands for `build/signoff` after `make signoff` and `results/` for `doc/results`, with the model's two tables in the layout that `make model` writes. Their values are chosen so that every corner differs, and they come from no simulation. The `dc` run logs hold the pin voltage and the signed errors, whose magnitudes are the error rows of `values.csv`. The records agree with the runs: the corners record at the three sign-off corners, the nominal line of `mc-lowv.csv` with the `dc` log at ss_cold, and the model's `tran_err_*_pct` with the `dc` logs. The tests add the waveform tables (wake, ramp, loop and compliance runs) from known analytic shapes before each generation. The rows of the trim DAC carry the figures of `doc/notes/trim-stack-deficit.md`, so its linearity, stack and code-31 compliance rows miss their limits as the design does, and the logic rows stand at tt alone, where signoff runs the logic bench once. The logic and flow rows carry the netlist field `configured`, as signoff writes it for a command bench, and `runs/alertbias/spec/flow/tt/figures.txt` holds the flow bench's figures in the layout that it writes them. The tests also add the trim bench's code sweeps and the trim_step bench's writes from known shapes.
