# Reference cell at the corners

`ref_cell` was run unchanged with 10 uA into `iref` through 20 Mohm and 1 pF returned to `vdd`, with `vbp` loading two tails of two `pfet_01v8_lvt` W=10 L=4 units each. The four reference units are identical without mismatch, so one row stands for each of them.

| Corner | `vgn` | `vdn_ref` | `vbp` | Bias leg | Tail | gm/ID | gds/ID | VDS | vdsat |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.821 V | 0.298 V | 1.131 V | 2.513 uA | 5.06 uA | 6.4 | 0.29 /V | 0.298 V | 0.258 V |
| ss_cold | 0.845 V | 0.260 V | 0.778 V | 2.509 uA | 5.00 uA | 7.9 | 0.25 /V | 0.260 V | 0.203 V |
| ff_hot | 0.799 V | 0.329 V | 1.471 V | 2.518 uA | 5.12 uA | 5.6 | 0.34 /V | 0.329 V | 0.305 V |
| sf (-40 C, 1.62 V) | 0.800 V | 0.266 V | 0.729 V | 2.510 uA | 4.99 uA | 8.0 | 0.22 /V | 0.266 V | 0.202 V |
| fs (-40 C, 1.62 V) | 0.856 V | 0.262 V | 0.979 V | 2.509 uA | 5.03 uA | 7.9 | 0.24 /V | 0.262 V | 0.203 V |

The vdsat column is the BSIM4 value. The units sit 25 mV (ff_hot) to 64 mV (sf) above it, in the knee that the matching plan assumes, and gds/ID stays below 0.5 /V at every corner. The bias-leg unit matches the reference units within 4 mV of VDS.

In sleep, the bias-leg switch leaks 8 pA through its channel and under 3 pA through its drain junction at ff_hot with `vbp` held at `vdd`.
