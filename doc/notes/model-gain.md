# Amplifier gain in the error model

## What failed

The first model took each loop amplifier's gain at its operating point, from output steps of 10 mV about the gate that the loop holds. Its VDS errors then came out larger than the blocks' own closed loops showed: -295 uV against -276 uV for the feed loop at tt, and -351 uV against -312 uV for the down loop at ff_hot. `agree_up_pp` was 0.00054 pp at tt and `agree_dn_pp` 0.0044 pp at ff_hot (model, `signoff sim signoff/alertbias.toml model --corner CORNER --samples 0`).

## Cause

The VDS error is the input that moves the amplifier's output from its balance point, where the output sits at its own diode node, to the gate that its loop needs. That way is 40 mV long on the feed loop at tt and 15 mV on the down loop at ff_hot, and the five-transistor stage's gain rises by 10% to 15% along it towards the balance point. The gain at the operating point is the lowest on the way, so the model overstated the input that the way needs.

## Fix

The gain is now taken from output steps of 10 mV about the middle of the way, where a smoothly bending curve has the way's mean gain. The same runs then give `agree_up_pp` of 0.00010 pp at tt, 0.00009 pp at ss_cold and 0.00024 pp at ff_hot, and `agree_dn_pp` of 0.0012 pp at ff_hot, where the down loop's gain of 33 dB bends most at 1.62 V (model, `make model`, recorded in the model record).

## Bench traps met on the way

The first bench swept each loop's input with the amplifier output left open on its MIM. The output rails over most of such a sweep, ngspice falls back on gmin stepping at every point, and one block took 160 s at tt. The bench now keeps every loop closed, through its own amplifier or a bench servo, and steps the output by a source between `ga_*` and `gc_*`. A servo on the cascode gate must stay linear: a `min`/`max` clamp or a `tanh` bend at high gain stalls ngspice's Newton steps at every point of a DC sweep.
