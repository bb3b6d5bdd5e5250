# Loop gain by Tian's method

## What failed

The first `stab` bench opened each loop with a 1 GH inductor from the amplifier output `ga_*` to the cascode gate `gc_*` and drove `gc_*` through 1 F. The ideal drive takes the cascode gates off the amplifier output. On the down loop those gates are 3.5 pF to 3.8 pF against 0.8 pF of MIM, and on the feed loop 0.6 pF against 1.6 pF, so the bench measured a loop with a much faster dominant pole than the real one. The down loop's MIM had been sized on that figure.

## Fix

Each loop is now broken at the same ga/gc point by a probe that keeps both sides loaded. A 0 V source in series carries the voltage injection, a current source into the node between the source and a 0 V ammeter carries the current injection, and the bench runs one loaded macro twice per loop, one AC analysis for each injection with the other injections at zero (at first it held two copies of the macro per loop in one AC analysis, which gave the same figures at all 17 corners but took 200 s at tt to set up once the trim DAC was in the macro). The voltage run gives the voltages of both sides (Tv = -v(ga)/v(gc)), the current run gives the currents into both sides (Ti = i(ga)/i(gc)), and the return ratio follows from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) (M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001). `alertbias.measure.tian_loop_gain` does the combination and refuses a run whose injection does not add up to 1 V or 1 A, which catches a swapped run, a swapped side and a wrong sign.

## How the margins moved

The table compares the two benches on the same circuit, before any size changed (schematic). The inductor figures come from `signoff run signoff/alertbias.toml`, the Tian figures from `signoff sim signoff/alertbias.toml stab --corner CORNER`.

| Loop | Inductor break, tt / ss_cold / ff_hot | Tian, tt / ss_cold / ff_hot | Crossover at tt, inductor / Tian |
|---|---|---|---|
| up | 64.8 / 66.5 / 64.8 deg | 64.9 / 66.6 / 64.9 deg | 2.02 / 2.00 MHz |
| feed | 70.4 / 72.3 / 68.5 deg | 74.4 / 75.6 / 73.5 deg | 1.81 / 1.34 MHz |
| down | 67.8 / 71.9 / 68.0 deg | 82.2 / 81.1 / 85.9 deg | 3.64 / 0.87 MHz |

The down loop's crossover is four times lower than the old bench showed, because the array's cascode gates, not the MIM, set its dominant pole. The up loop barely moves, since its cascode gates are small beside its 1.6 pF MIM.

## New sizes

The MIMs were sized again on the true loops, for 60 deg or more at the three corners and at the crossings (`sf` and `fs` at -40 C and 1.62 V, `ff` at 85 C and 1.62 V, `ss` at 85 C and 1.62 V with res and cap low, `ff` at -40 C and 1.98 V with res and cap high).

| MIM | Before | Now | Worst margin now |
|---|---|---|---|
| up_feed `xcc` | 28 x 28 um, 1.6 pF | 18 x 18 um, 0.65 pF | 63.3 deg, `ss` at 85 C, 1.62 V |
| dn_loop `xcomp` | 20 x 20 um, 0.8 pF | 10 x 10 um, 0.2 pF | 83.0 deg, ss_cold |
| up_core `xcc` | 1.6 pF | unchanged | 63.9 deg, `fs` at -40 C |

With the first array and reference cell, a feed MIM of 16 x 16 um kept 60.9 deg at the worst crossing and 14 x 14 um fell to 58.2 deg, and the down loop kept 79 deg or more with any MIM from 0.2 pF to 0.8 pF, because the cascode gates dominate. The 18 x 18 um feed MIM leaves a few degrees for the wiring of the drawn blocks. The worst margins come from `make corners` (`signoff run signoff/corners.toml`, schematic with the extracted `up_core`), which runs the five crossings beside the sign-off corners. The sizing runs before it used `signoff sim` on a configuration that added the same crossings, with the schematic `up_core`, and gave the same margins to within 0.2 deg.
