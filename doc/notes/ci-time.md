# CI over its 20 minutes

## What failed

With the trim DAC's benches in the sign-off runs, two clean-clone runs of `.ci/run` (empty HOME, 8 cores, `signoff/alertbias.toml`, `signoff/up_core.toml` and `signoff/corners.toml` side by side) took 1151 s and 1293 s of wall time, against the 20 minutes that CI may take. Both were green.

## Cause

Three benches spent most of their time in ngspice's set-up of the devices, whose cost grows faster than the device count (with `ngbehavior=hsa`, which signoff sets), because each held several copies of the 17-pin macro in one deck:

| Bench | Copies of the macro | CPU time at tt | Now |
|---|---|---|---|
| `stab` | 8, one for each injection | 200 s | 7 s |
| `sleep` | 3, one for each code | 130 s | 57 s |
| `compliance` | 2, the second with `iout_dn` open | 54 s | 20 s |

The times are user time of `signoff sim signoff/alertbias.toml BENCH --corner tt --samples 0`, one ngspice thread. The `corners` run repeats each bench at 17 corners.

The DAC's three mismatch rows, a 50-sample `trim` run at ss_cold of about 17 CPU minutes, also ran twice: once in `signoff/alertbias.toml` and once in `signoff/corners.toml`, which included it whole, with the same seed and the same figures.

## Fix

Each bench now holds one macro and runs it once for each case: `stab` sets one AC magnitude at a time with `alter` (eight AC runs), `sleep` alters the code source between three transients, and `compliance` opens `iout_dn` through a resistor that the control section sets to 1e15 ohm. `stab` gives the same figures at all 17 corners and `compliance` at tt as the decks with several macros (schematic, up_core extracted). The cells, benches, rows and faults of the macro moved into `signoff/macro.toml`, which both configurations include, and the DAC's mismatch rows stay in `signoff/alertbias.toml` alone.

The next clean-clone `.ci/run` took 852 s, green (commit 1ac2660).

## The routed logic in the sleep bench

### What failed

With the routed netlist of `make flow` in place of the Yosys netlist, the `sleep` bench took 149 s of CPU time at tt against 57 s, and `active` 216 s against 110 s (`/usr/bin/time` around `signoff sim signoff/alertbias.toml BENCH --corner tt --samples 0`). The `sleep` bench ran at all 17 corners of `signoff/corners.toml`, because the rows on each output's current asleep (leak_up to leak_trim) read it there, and the first `make corners` with the flow took 1095 s for its rows against 804 s before. That would have put CI over 20 minutes.

### Cause

The routed logic has 80 cells against the Yosys netlist's 60, among them 14 clock buffers, a dummy clock load and 14 delay cells for hold. Every time step evaluates them, and each of the three runs of the bench spends 860 of its 1,080 time steps in the write burst and the ten clocked periods. ngspice's set-up of the cells takes 19 s of each run on its own.

### Fix

The outputs' current asleep does not depend on the logic, which only holds the switch pattern, so the rows leak_up to leak_trim now read a `leak` bench. It puts the macro to sleep at codes 0, 12 and 31 as the `sleep` bench does, with the switches set from the code pins through the static stand-in of the logic and no clock. It takes 6 s at tt and gives the same figures as the `sleep` bench within 0.5% at tt and ff_hot (0.283 nA against 0.284 nA for `iout_dn` at tt, 2.740 nA against 2.740 nA at ff_hot; `signoff sim signoff/alertbias.toml leak` against the `sleep` bench of `signoff run signoff/alertbias.toml`, schematic with the extracted `up_core`). The `sleep` bench keeps the routed logic with its clock for the supply current, which the specification takes at ff_hot alone, so it now runs at that corner only.
