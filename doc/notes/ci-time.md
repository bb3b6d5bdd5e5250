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
