# Sleep and wake of the turnaround

In sleep the start-up leg holds `vgp` a few hundred millivolts above its operating level, and every shunt holds its cascode gate or tail bias off. The figures below come from a testbench of `ref_cell`, `pd_startup`, a stand-in for the turnaround (four `pfet_01v8_lvt` W=21 L=20 diodes from `vdd` to `vgp` and 20 pF on `vgp`), two PMOS tails of two W=10 L=4 units on `vbp` with their drains held at 0.9 V, and a feed stand-in. The feed stand-in is four NMOS units with their lvt cascodes out of `vgp`. Its cascode gate is driven by a behavioral amplifier that slews at 5 uA into 2 pF and settles at `vgn`, so it is off in sleep. The reference is a 10 uA source with 20 Mohm and 1 pF returned to its own copy of `vdd`, and `pd` is driven through 1 kohm with 1 ns edges.

## Operating and rest levels of vgp

| Corner | `vgp` awake, 10 uA out | `vgp` in sleep | Difference |
|---|---|---|---|
| tt | 1.004 V | 1.396 V | 392 mV |
| ss_cold | 0.676 V | 0.998 V | 322 mV |
| ff_hot | 1.321 V | 1.768 V | 447 mV |
| sf (-40 C, 1.62 V) | 0.628 V | 0.940 V | 311 mV |
| fs (-40 C, 1.62 V) | 0.859 V | 1.217 V | 358 mV |

## Sleep current

The supply current is averaged from 80 us to 100 us of a transient in which `pd` rises at 2 us. The reference current is excluded.

| Corner | Supply current in sleep |
|---|---|
| tt | 95 nA |
| ss_cold | 89 nA |
| ff_hot | 107 nA |

At ff_hot the leg takes 100 nA and the four lvt tail units leak 6 nA with their gates at `vdd`. The PD buffer and the shunts leak a few pA each.

## Wake

The time is taken from the fall of `pd` until `vgp` is within 1 mV of its final level. One millivolt on `vgp` is 0.55% (ff_hot) to 0.8% (ss_cold) of the turnaround current, so this is roughly the 0.5% settling point of the sourced output before the up loop adds its own delay. The stand-in diodes add 9 pF of their own gate capacitance, so the second column, with 11 pF added, is closer to the 20 pF line of the macro.

| Corner | 20 pF added | 11 pF added |
|---|---|---|
| tt | 3.0 us | 2.0 us |
| ss_cold | 2.4 us | 1.6 us |
| ff_hot | 3.5 us | 2.3 us |

The wake is limited by the last millivolts, whose time constant is the `vgp` capacitance over the diode transconductance (about 0.4 us at ff_hot, where gm/ID is 5.5). The rest level only sets the slew before it, about 0.2 us per 100 mV, so raising the leg current buys little. If the macro misses its wake time at ff_hot, the NMOS follower that drives `vgp` is the remedy, not a larger leg.
