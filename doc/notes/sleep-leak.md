# Leakage of iout_up in sleep

## What failed

Asleep after a real `pd` edge, `iout_up` sourced 77 nA at ff_hot (0.77% of full scale) and 0.30 uA at fs, 85 C (`sleep` bench with a `pd` edge, `signoff sim signoff/corners.toml sleep`, schematic with the extracted `up_core`), where the `macro` bench counted only 3 good outputs and the locked `function` row failed. The sunk outputs stayed under 3.5 nA.

## Cause

In sleep the output cascodes' gate `gc_up` is pulled to `vdd`, and the sleep tie joined `vd_up` to `vgp`, so the mirror units shared the start-up leg's 0.1 uA with the reference as diodes. At 85 C and fast PMOS that current needs a VSG of only 0.21 V, so `vd_up` sat 0.21 V below `vdd`. The lvt cascodes (L=0.35, chosen for their threshold roll-off) pass about 19 nA each at a VSG of -0.21 V.

## Fix

The sleep tie now joins `vd_up` to the top of the start-up leg (`leg_top`, a new port of `up_core` and `pd_startup`) instead of `vgp`. The leg's switch holds that node 0.5 V to 0.7 V below `vgp`, so `vd_up` rests 0.48 V to 0.69 V below `vdd` and every cascode is cut. The mirror units' sleep current now enters the leg at its top instead of at `vgp`, and the leg's length still sets the total, so the sleep supply current fell from 0.207 uA to 0.131 uA at ff_hot (row sleep_current, `signoff run signoff/alertbias.toml` before and after, schematic with the extracted `up_core`). A tie to `vss` or `vgn` would also cut the cascodes, but the mirror units would then draw their own 0.1 uA beside the leg's.

The cascode stays as it is. A standard-threshold or longer cascode would need more VSG awake, which the up amplifier cannot reach at sf, -40 C, 1.62 V.

In the drawn `up_core` the tie's drain leaves on a met2 stub labelled `leg_top` at the right edge, which adds 213 um2 to the cell (13,902 um2). DRC, LVS and extraction pass (`signoff run signoff/up_core.toml`).

With the tie moved, a scratch copy of the sleep deck with a real `pd` edge (`signoff sim --schematic`, not kept) gave 0.06 nA on `iout_up` and at most 3.5 nA on `iout_dn` (sf, 85 C, 1.62 V) over the corners it was run at. The `sleep` bench now releases `pd` from an awake start and prints each output's current as `leak_*_na`, and the project's own rows hold every output under 10 nA at every corner of the grid.
