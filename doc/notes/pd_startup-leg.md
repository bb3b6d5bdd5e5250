# Start-up leg sizing

The start-up leg sinks about 0.1 uA out of `vgp` in sleep. It is a scaled copy of `vgn`, about 1/25 of the 2.5 uA NMOS unit, so it tracks the reference current at every corner.

The first attempt was a single long, narrow `nfet_01v8` (W=0.5 L=50 and W=1 L=100). Neither loads in ngspice ("could not find a valid modelname"), because the kit's combined library bins `nfet_01v8` only up to L = 20.2 um. A W=0.42 L=20 device loads, but fails the BSIM4 parameter check at ss, -40 C (`Pclm` is negative).

The leg is therefore a stack of four W=1 L=20 devices on `vgn`, with an `nfet_01v8` W=1 L=1 switch above it that is on only in sleep. A W=1 L=20 device carries less than a fifth of the W=5 unit because of its narrow width, so the stack sinks about 1/26 of a unit. The table comes from a block testbench of `ref_cell` and `pd_startup` (schematic) that was run while sizing and is not kept.

| Corner | Leg current in sleep | Switch channel leakage into `vgp`, awake |
|---|---|---|
| tt | 95 nA | 0.03 pA |
| ss_cold | 89 nA | under 0.01 pA |
| ff_hot | 100 nA | 1.7 pA |
| sf (-40 C, 1.62 V) | 98 nA | under 0.01 pA |
| fs (-40 C, 1.62 V) | 90 nA | under 0.01 pA |

The switch's drain junction adds under 2 pA at ff_hot, a figure that still contains the simulator's gmin.
