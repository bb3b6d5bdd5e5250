# Headroom of the PMOS-input amplifiers at skewed process and 85 C

## What failed

The first run of the full corner grid (`signoff run signoff/corners.toml`, 17 corners, schematic with the extracted `up_core`) failed `function` at fs, 85 C at both supplies and `compliance_5u` and `compliance_2u5` at fs, 85 C, 1.62 V (0.1013%). `iout_up` read 0.0865% there, against the 0.05% stretch row. The down and feed loops kept 6 dB and 15 dB of loop gain. A scratch copy of the `dc` deck that printed each amplifier device's VDS and vdsat (`signoff sim` with `--schematic`, not kept) gave these margins (|VDS| less vdsat) for the input pairs.

| Corner | Down sense | Down reference side | Feed sense | Feed reference side |
|---|---|---|---|---|
| fs, 85 C, 1.62 V | -66 mV | -59 mV | -11 mV | 29 mV |
| fs, 85 C, 1.98 V | -13 mV | -6 mV | 48 mV | 84 mV |
| ff, 85 C, 1.62 V | 29 mV | 45 mV | 97 mV | 130 mV |
| fs, -40 C, 1.62 V | 69 mV | 64 mV | 89 mV | 134 mV |

## Cause

The sense device's source is the tail, one VSG above its gate, and its drain is the cascode gate, one cascode VGS above the same node. Its room above saturation is therefore its VSG less its vdsat less the cascode's VGS, which is close to the pair's threshold less the cascode's VGS whatever the pair's size. The lvt PMOS pair, with its n-well on `vdd`, has a VSG less vdsat of 0.378 V at fs, 85 C, 1.62 V, while the W=100 L=4 lvt array cascode needs a VGS of 0.443 V there (single devices at 2.5 uA in `ngspice` with the kit's fs library, scratch decks not kept). Fast PMOS and slow NMOS move the two apart in the wrong direction, and 85 C takes away the body effect's help.

## Fix

Both PMOS-input pairs are now `pfet_01v8` W=100 L=1 with their n-well on their own tail. At 2.5 uA the device is in weak inversion, so its vdsat is small, and its higher threshold gives a VSG less vdsat of 0.715 V at fs, 85 C, 1.62 V. The cold corners bound the VSG from above, because the tail must stay saturated at 1.62 V. The wide short device needs 1.107 V at sf, -40 C, which leaves the tail 87 mV above its vdsat. A narrower or longer standard device (W=40 L=2 needs 1.197 V, W=20 L=4 needs 1.278 V) would leave the tail no room, and this is why the first plan ruled out `pfet_01v8` pairs.

Other ways that were measured on single devices and not taken:
- Tying the array cascodes' bodies to their own sources in a deep n-well lowers their VGS by 70 mV, which is not enough alone and costs three isolated p-wells.
- Doubling the cascodes' width lowers their VGS by 30 mV and doubles the gate load on the down loop.
- A denser lvt pair (W=10 L=20) gains 18 mV.

The same scratch deck gave at least 270 mV on every device of the two new pairs at every grid corner. The worst tail margin is 87 mV (sf, -40 C, 1.62 V). The pair's gm/ID rises from about 9 to 16 to 21.5, and its gds/ID stays at 0.05 /V to 0.075 /V. The 100 um2 device matches better than the 160 um2 lvt one (0.59 mV against 0.86 mV sigma(VT) each), and 3 sigma of `iout_up` over 50 samples at ss_cold fell from 0.995% to 0.781%.

`signoff run signoff/corners.toml` then met every row at all 17 corners (schematic with the extracted `up_core`): the worst `iout_up` error is 0.0051% (fs, 85 C, 1.62 V), the worst sunk error 0.0018%, the worst divided-pair compliance error 0.085% (ss, 85 C, 1.98 V), loop gains 36.7 dB to 47.6 dB, phase margins 62.7 deg to 90.0 deg, and `wake_pd` 2.14 us at worst. The `dc` bench prints each amplifier's margins as `sat_*_mv`, and the project's own rows hold them to 50 mV and the loop gains to 26 dB at every corner of the grid.
