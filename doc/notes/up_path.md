# Up path: feed and up loops

The sourced output passes two regulated mirrors. The feed (`up_feed`) copies `vgn` into 10 uA that it sinks out of the PMOS diode line `vgp`, and `up_core` mirrors that diode into `iout_up`. `up_mirror` joins each amplifier output to its cascode gate by net name and adds the wire loads of `vgp` (50 fF), `gc_feed` and `gc_up` (10 fF each).

## Sizing

| Device | Size | Why |
| --- | --- | --- |
| feed units | 4 x nfet_01v8 W=5 L=20 | the reference unit |
| feed cascode | 4 x nfet_01v8_lvt W=160 L=0.5 | gm/ID 23 to 34, so `gc_feed` sits 0.33 V to 0.51 V above `vd_feed` |
| feed pair | pfet_01v8_lvt W=20 L=10, n-well on vdd | body effect adds VSG, which is the headroom above `gc_feed` |
| feed loads | nfet_01v8 W=7 L=10 | VGS at 2.5 uA within 25 mV of `gc_feed` |
| feed tail | 2 x pfet_01v8_lvt W=10 L=4 on vbp | 5 uA |
| PMOS reference and mirror | 4 + 4 x pfet_01v8_lvt W=21 L=20, 4 dummies | gm/ID 7.6 at ss_cold, 1,680 um2 a group |
| self-cascode | 4 x pfet_01v8_lvt W=10 L=0.5, n-well on vdd | VSD of the reference 0.25 V to 0.36 V, gds/ID 0.41 /V at most |
| output cascode | 4 x pfet_01v8_lvt W=20 L=0.35, n-well on `vd_up` | lowest VSG the kit offers at -40 C (threshold roll-off) |
| up pair | nfet_01v8 W=7 L=7 | (VGS - VDSAT) is 0.68 V to 0.73 V at -40 C whatever the size |
| up loads | pfet_01v8_lvt W=40 L=8 | VSG at 2.5 uA within 25 mV of VDD - `gc_up` |
| up tail | 2 x nfet_01v8 W=5 L=20 on vgn, switch W=2 L=0.5 on pd_b | 5 uA, open in sleep |
| MIMs | cap_mim_m3_1 28 x 28 on each amplifier output | 1.6 pF (1.4 pF to 1.8 pF over the passive corners) |

Both amplifiers sense their mirror drain on the output-side input device. For the PMOS cascode this means that `vd_up` rising pulls `ga_up` down. The cascode follows its gate (`vd_up` = `gc_up` + VSG), so an amplifier that pulled `ga_up` up would close a positive loop. The loop-gain runs confirm the sign: the amplifier gain from `vd_up` to `ga_up` is -80 to -219.

The headroom of the up amplifier does not depend on `vdp_ref`. Its output floor is `vdp_ref` minus (VGS - VDSAT) of the pair, and the cascode gate sits at `vd_up` minus the cascode VSG, so the margin is (VGS - VDSAT) of the pair minus the cascode VSG. The first term hardly moves with the pair size (table sweeps at a 2.5 uA sink, VSB near 0.55 V), so the margin is set by the cascode alone. With L=0.5 (4 x W=40) the margin at sf, -40 C falls to 31 mV and `iout_up` errs by -0.058%. The feed amplifier has the mirror image of this limit: its margin is (VSG - VDSAT) of the lvt pair minus the VGS of the feed cascode.

## Results

The testbench is `ref_cell` plus `up_mirror` with an ideal `vdd` and `pd_b` tied to `vdd`. The reference is a 10 uA source with 20 Mohm and 1 pF returned to `vdd`. The current entering `iref` is read from a 0 V source. `iout_up` loads into four nfet_01v8 W=5 L=20 diodes (body on their own source, 2 pF) whose bench supply is VDD - 0.45 V minus the VGS of a replica at 10 uA, so `iout_up` sits at VDD - 0.45 V. A plain 0.45 V source load gives the same errors to within 0.0001%. Passive corners follow the signoff corners (ss_cold high, ff_hot low). The crossings use the kit's `sf` and `fs` libraries at -40 C and 1.62 V with typical passives.

| Corner | Error of iout_up | Feed mirror | Up mirror | Up amp margin | Feed amp margin | vgp | Feed cascode VDS - VDSAT |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -0.0023% | -0.0023% | 0.0000% | 366 mV | 232 mV | 0.999 V | 657 mV |
| ss_cold | -0.0011% | -0.0033% | +0.0022% | 183 mV | 304 mV | 0.671 V | 377 mV |
| ff_hot | +0.0048% | +0.0040% | +0.0008% | 531 mV | 167 mV | 1.316 V | 934 mV |
| sf, -40 C, 1.62 V | +0.0054% | -0.0018% | +0.0073% | 99 mV | 407 mV | 0.624 V | 324 mV |
| fs, -40 C, 1.62 V | -0.0067% | -0.0085% | +0.0018% | 439 mV | 96 mV | 0.855 V | 560 mV |

The margin is VDS - VDSAT of the output-side input device. The regulated drains sit within 0.35 mV of their references everywhere. Five more points (ss at 85 C and 1.62 V, ff at -40 C and 1.98 V, ff at 85 C and 1.62 V, tt at 1.62 V and 1.98 V) give errors from -0.0035% to +0.0024%. The supply moves the error by under 0.003% at tt and at ff, 85 C. With `iout_up` swept from 0.2 V to VDD - 0.45 V the error stays between -0.0061% and +0.0276%.

Each loop was opened with 1 GH from `ga` to `gc` and driven by 1 V AC through 1 F into `gc`. The loop gain is -v(ga)/v(gc).

| Corner | Feed DC loop gain | Feed PM | Feed fc | Up DC loop gain | Up PM | Up fc |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 41.3 dB | 69.0 deg | 1.80 MHz | 44.6 dB | 65.0 deg | 2.01 MHz |
| ss_cold | 43.1 dB | 71.1 deg | 1.94 MHz | 42.5 dB | 66.6 deg | 2.35 MHz |
| ff_hot | 37.9 dB | 67.0 deg | 1.78 MHz | 42.4 dB | 65.1 deg | 1.71 MHz |
| sf, -40 C | 43.9 dB | 69.8 deg | 2.18 MHz | 36.7 dB | 66.1 deg | 2.57 MHz |
| fs, -40 C | 32.2 dB | 69.6 deg | 1.97 MHz | 45.1 dB | 64.0 deg | 2.35 MHz |

The loop gain includes the cascode follower (0.84 for the feed because of its body effect, and 0.68 to 0.85 for the up loop). The amplifiers alone give 39.5 dB to 46.5 dB at tt, ss_cold and ff_hot, and 33.7 dB (feed, fs) and 38.1 dB (up, sf) at the crossings, where the input device sits closest to its edge.

A +1% step of the reference current reaches `iout_up` with no overshoot and settles to within 2% of the step in 0.9 us to 1.3 us. This is set by `vgn` and `vgp`. A 0.1 V step on the output settles back to within 0.01% in 260 ns to 360 ns. A wake-up run through the `pd_startup` netlist in the work tree (pd through 1 kohm, 1 ns edge) brings `iout_up` within 0.5% of `iref` 1.5 us to 2.1 us after `pd` falls. A 200-sample mismatch run at ss_cold (kit `ss_mm`, seeds 1 to 200) gives a sigma of 0.30% on `iout_up`, which is 0.90% at 3 sigma.

## Open items

- The amplifiers stay under the 50 dB target. The input devices of both pairs show a gds/ID floor of 0.03 /V to 0.07 /V, and L=10 gives the same floor as L=20. Wider pairs raise the gain by about 1 dB and cost phase margin. The systematic error is still held because each load diode tracks its gate within 25 mV.
- In sleep at ff_hot, the output cascode does not cut off at a VSG near 0 V, so `iout_up` carries the mirror copy of the start-up leg. With a 100 nA leg, `iout_up` is 1.24% of `iref` at ff_hot, 0.31% at tt and 0 at ss_cold. A 50 nA leg gives 0.74% at ff_hot, and 25 nA gives 0.50%. A longer cascode would block, but then the up amplifier has no margin at sf, -40 C.
- At ff_hot the output cascode has a VSD of 94 mV at `iout_up` = VDD - 0.45 V, 10 mV above its VDSAT, because the reference VSD reaches 0.36 V there. The error at that point is +0.0048%.
- The runs above are hand-run decks. No `signoff` bench covers the up path yet.
