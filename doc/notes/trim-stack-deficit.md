# Series stacks of the trim DAC's half and quarter

## What fails

The half and the quarter of the trim DAC are two and four whole units in series on `vgn`, each with its own cascode at the unit's current density. In the kit's models a stack carries less than its share of a unit. The `trim` bench (`signoff sim signoff/alertbias.toml trim --corner tt`, schematic) gives a half 0.093 LSB low and a quarter 0.080 LSB low, so code 3 (half and quarter on) is 0.173 LSB low, and the step from code 3 to code 4 is 0.173 LSB high. Every segment is exact within 0.001 LSB. Over the 17 corners of the grid (`signoff sim signoff/corners.toml trim -j 6 --samples 0`, schematic) DNL and INL run from 0.116 LSB to 0.227 LSB (ff_hot_lowv), the half from 0.062 LSB to 0.123 LSB and the quarter from 0.054 LSB to 0.104 LSB, so the rows `dnl_trim` and `inl_trim` (0.1 LSB) and `half_trim` and `quarter_trim` (0.05 LSB) are unmet at every corner. The same deficit at code 31 (0.49% of 35 LSB at tt, 0.65% at ff_hot_lowv) is what `compliance_trim` reads, and in the `macro` bench codes 3 and 7 read 2.5% and 1.6% low through the logic (tt), outside the 1% of `trim_sequence` at every corner. The output's own change from 0.45 V to 1 V at code 31 is only 0.0004% (`compliance` bench at tt).

## Cause

The `trim_stack` bench holds one unit's drain at 0.32 V, where the trim loop holds `vd_trim`, and compares each stack with it at the same gate voltage (schematic, `signoff sim signoff/alertbias.toml trim_stack --corner C`).

| Corner | Half stack, x2 | Quarter stack, x4 |
|---|---|---|
| tt | 0.953 | 0.919 |
| ss_cold | 0.967 | 0.943 |
| ff_hot | 0.941 | 0.900 |

A long-channel device in series with others of the same gate and bulk behaves as one device of the summed length. BSIM4 does not: each L=20 device has its own length-dependent threshold and its own drain-induced lowering, and a device of L=40 or L=80 has no model bin in the kit (L above 20 fails with "could not find a valid modelname"), so the stack cannot be checked against a single long device either. The block figures at tt equal those of the full DAC.

## Attempts

1. The sizes of the plan: units W=5 L=20, stacks of two and four, cascodes W=50 and W=25 at a half and a quarter of the current. DNL 0.173 LSB, INL 0.173 LSB, half 0.093 LSB, quarter 0.080 LSB at tt (`trim` bench above). The narrower cascodes that followed (W=25, 12.5 and 6.25, for the code steps and wake-up) gave the same figures within 0.001 LSB.
2. A higher drain on the stacks, as a wider cascode would hold them. At 1 V the `trim_stack` bench gives a half of 0.966 and a quarter of 0.927 at tt (0.980 and 0.951 at ss_cold, 0.959 and 0.910 at ff_hot). The stack's top device gains no more than the single unit does, so no drain voltage within the supply brings the quarter within 0.05 LSB.
3. The quarter and the half as shares of one unit split among four quarter-width cascodes, one always to the dump. The `trim_stack` bench gives a quarter of 0.990 (tt), 0.987 (ss_cold) and 0.990 (ff_hot) with the output at 0.45 V and the dump at 0.5 V, but 1.053, 1.062 and 1.051 with the output at 1 V. With three quarters at the output at code 31 that is about 0.045 LSB, or 0.13% of the output, which misses `compliance_trim`, and the plan rejects the split for the same reason. The series stacks were kept.

## Standing

The four linearity rows, `compliance_trim` and `trim_sequence` stay in `signoff/pending` with the figures above. No code's current falls at any corner of the grid (`monotonic_trim`, 0 codes at all 17), and the error at the reset code, which has no stack in the output, is met (`error_trim`, 0.003% at most over the grid). A geometry that meets the rows would need a unit that stacks like one long device in the models, or LSB sources that are not built from the one unit, and both leave the plan's array.
