# Gain of the loop amplifiers

## What fails

No loop amplifier reaches the 50 dB of DC gain that the plan asks for. The PMOS-input amplifiers of the down and feed loops are furthest from it. The `stab` bench prints the loop gain, which is the amplifier's gain less the cascode follower's loss of 1 dB to 3 dB. With the loop gain taken by Tian's method, `signoff run signoff/alertbias.toml` (schematic, up_core extracted) gives 30.5 dB to 45.2 dB at the three corners, and `make corners` (`signoff run signoff/corners.toml`, the same netlists) shows the down loop falling to 21.4 dB at ff, 85 C, 1.62 V (`ff_hot_lowv`) and the feed loop to 31.3 dB at fs, -40 C, 1.62 V (`fs_cold`). The best figures reached in the attempts below are 25.4 dB and 33.3 dB at those crossings.

## Cause

The sense device's drain sits at `gc_dn`, which is `vdn_ref` plus the VGS of an lvt NMOS cascode, and its source sits at `vdn_ref` plus its own VSG. Its VSD is therefore the lvt PMOS VSG less the cascode VGS, only 0.22 V to 0.49 V. At that VSD the lvt PMOS has a gds/ID of 0.07 /V to 0.4 /V, so the pair's output conductance sets the gain. At ff, 85 C, 1.62 V the sense device's gds was 30 times the load's (operating point of the `dc` bench, schematic), so a better load alone cannot help there.

The room above saturation is close to the PMOS threshold less the cascode's VGS, whatever the pair's size. A stronger inversion raises VSG and vdsat nearly together. At ff, 85 C, 1.62 V an lvt device at 2.5 uA keeps 30 mV to 31 mV above vdsat as W=20 L=8, W=40 L=16 or W=50 L=20, and a five times denser W=10 L=20 keeps 49 mV. A `pfet_01v8` or `pfet_01v8_hvt` pair would lift the tail to 1.60 V to 1.67 V at ss_cold and leave the tail no VSD, and an lvt pair with its n-well on its own source sits 66 mV to 96 mV lower than one with its n-well on `vdd`. These figures come from single devices at 2.5 uA with the gate and drain held near the operating point (`signoff sim` at each corner on scratch decks that are not kept, schematic).

## Attempts

1. Pair size. Pairs from W=1 L=16 to W=40 L=8 at 2.5 uA gave the same loop gain. The narrowest, W=1 L=16, would need its source at 1.99 V at sf, -40 C (single-device deck above), far out of the supply.
2. N-well on `vdd`. The pair's n-well was moved from the tail to `vdd`. The body effect lifts the tail by 0.1 V to 0.2 V and recovers part of the gap. This is kept.
3. Denser pair, doubled tail and self-cascoded load. This raised the worst loop gain by 4 dB and was dropped, as described below.

### Third attempt

Each PMOS-input amplifier was given a pair of W=16 L=16 on a tail of four bias-leg units (10 uA), and a load in which each `nfet_01v8` device carries an lvt NMOS of W=60 L=1 on its own gate. The denser pair sits higher on the tail, which gives the sense device more VSD above its vdsat, and the doubled tail restores the gm and with it the crossover and the wake-up. The self-cascoded load raises the load's output resistance, which limits the gain at -40 C. The load diode still tracks the gate it drives because the lower device sets the diode voltage. The feed loop's MIM was grown from 18 x 18 um to 25 x 25 um (1.25 pF) to hold its phase margin with the doubled gm. Each amplifier then has seven transistors, counting its tail as one, and draws 5 uA more, so the active current at tt rose from 37.8 uA to 47.7 uA.

Eight circuits were tried, first on the down loop and then on the feed loop. The loop gains come from `signoff sim signoff/corners.toml stab --corner CORNER --samples 0` (schematic).

| Circuit | Down loop gain, ss_cold / fs_cold / ff_hot_lowv | Result |
|---|---|---|
| Before: pair W=20 L=8, tail 5 uA, simple load W=3 L=8 | 45.0 / 29.0 / 21.4 dB | |
| D1: self-cascoded load (lvt W=10 L=1 on W=3 L=8) | 48.8 / 29.6 / 21.6 dB | only the cold corners gain |
| D2: pair W=8 L=16, simple load | 41.6 / 29.9 / 24.7 dB | the cold corners lose gm |
| D3: D1 and D2 | 47.0 / 31.1 / 25.3 dB | crossover halved to 0.2 MHz, `wake_pd` 2.90 us at ss, 85 C, 1.62 V (`make corners`) |
| D4: D3 with a 10 uA tail, pair W=16 L=16, load twice as wide | 46.8 / 31.1 / 25.3 dB | lower load drains only 17 mV above vdsat at ss, 85 C |
| D5: D4 with lvt W=60 L=1 in the load | 47.4 / 31.2 / 25.4 dB | best |

| Circuit | Feed loop gain, ss_cold / fs_cold / ff_hot_lowv | Result |
|---|---|---|
| Before: pair W=20 L=10, tail 5 uA, simple load W=7 L=10, MIM 18 x 18 um | 43.0 / 31.3 / 31.5 dB | |
| F1: as D5, load W=14 L=10 under lvt W=60 L=1, MIM 25 x 25 um | 47.9 / 33.4 / 33.3 dB | load diode 49 mV below `gc_feed` at ss_cold |
| F2: F1 with load W=12 L=10 and MIM 22 x 22 um | 47.9 / 33.4 / 33.3 dB | phase margin 60.1 deg at ff_hot |
| F3: F1 with load W=12 L=10 | 47.9 / 33.4 / 33.3 dB | best |

The best circuits (D5 and F3) gave these figures. The loop gain and phase margin come from `signoff sim signoff/corners.toml stab --corner CORNER --samples 0` (schematic). The margins come from the operating point of the `dc` bench at the same corner (`signoff sim` with `--schematic` on a scratch copy of the deck that prints the devices' vdsat, not kept). The sense margin is the sense device's VSD less its vdsat, which is the amplifier's output margin at the top of its range. The tail margin is the tail's VSD less its vdsat. The diode gap is the load diode's voltage less the gate it drives.

| Corner | Down gain, before / with D5 | Down PM | Down sense margin | Down diode gap | Feed gain, before / with F3 | Feed PM | Feed sense margin | Feed diode gap | Tail margin, both tails |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40.6 / 41.3 dB | 79.1 deg | 198 mV | -14 mV | 41.1 / 44.1 dB | 64.6 deg | 241 mV | -25 mV | 287 mV |
| ss_cold | 45.0 / 47.4 dB | 76.3 deg | 298 mV | -8 mV | 43.0 / 47.9 dB | 65.8 deg | 315 mV | -37 mV | 102 mV |
| ff_hot | 30.5 / 31.8 dB | 85.3 deg | 101 mV | -21 mV | 37.4 / 38.8 dB | 63.5 deg | 171 mV | -10 mV | 480 mV |
| sf, -40 C, 1.62 V | 46.2 / 49.8 dB | 77.0 deg | 390 mV | -15 mV | 43.9 / 50.2 dB | 65.1 deg | 418 mV | -30 mV | 65 mV |
| fs, -40 C, 1.62 V | 29.0 / 31.2 dB | 77.4 deg | 89 mV | -4 mV | 31.3 / 33.4 dB | 65.4 deg | 106 mV | -32 mV | 223 mV |
| ff, 85 C, 1.62 V | 21.4 / 25.4 dB | 86.8 deg | 48 mV | -23 mV | 31.5 / 33.3 dB | 66.1 deg | 113 mV | -17 mV | 167 mV |
| ss, 85 C, 1.62 V, rc low | 36.8 / 37.3 dB | 83.5 deg | 160 mV | -24 mV | 39.6 / 41.5 dB | 63.6 deg | 213 mV | -31 mV | 84 mV |
| ff, -40 C, 1.98 V, rc high | 43.3 / 45.0 dB | 76.5 deg | 238 mV | -7 mV | 42.4 / 46.7 dB | 65.6 deg | 271 mV | -19 mV | 508 mV |

The plan's rules held at every corner and crossing. Each load diode is within 37 mV of its gate, the output margin is at least 298 mV at ss_cold and at least 89 mV at the `sf` and `fs` crossings, and the phase margin is at least 63.5 deg. At the bottom of the range the output sits at least 359 mV above the upper load device's vdsat, and the lower load devices stay 58 mV or more above theirs. The tails were the tightest point, 65 mV above vdsat at sf, -40 C, 1.62 V, and a denser pair would take that room away. The up loop is unchanged.

With D5 and F3 in place, `signoff run signoff/alertbias.toml` stayed OPEN with only the model row failing, and `make corners` met every row at all eight corners. Against the runs before it, the worst `wake_pd` fell from 2.26 us to 1.94 us and the worst `wake_ramp` from 1.04 us to 0.79 us, the worst down-loop error from 0.0144% to 0.0141% and the worst sourced error from 0.0104% to 0.0063%, while the worst divided-pair compliance error rose from 0.0855% to 0.0883% (`make corners`, over the corners and crossings). `make mc-lowv` gave 0.937% for 3 sigma of `iout_up`, against 0.912% before.

The attempt was dropped and the circuits are as they were before it. It leaves the worst loop gain 25 dB short of the plan's rule, so the row stays open either way. It adds two devices to each amplifier, where the specification names a five-transistor amplifier, and it costs 10 uA of active current. Every error row was already met with margin at every corner and crossing without it.

## Effect and status

The best of the three attempts raised the worst loop gain by 4 dB, and even then the plan's 50 dB was met only by the feed loop at sf, -40 C, 1.62 V. The remaining gap comes from the lvt PMOS threshold against the cascode's VGS, which no size of pair or load changes. A folded stage would put the pair's drains near ground and remove the limit, but it is no longer the five-transistor amplifier that the specification names. Every error row is met with margin at every corner and crossing because each load diode tracks its gate. The 50 dB rule stays open on the pending list.

## After the standard-threshold pair

The PMOS-input amplifiers now have `pfet_01v8` W=100 L=1 pairs with their n-well on their own tail (`doc/notes/skewed-hot-headroom.md`), which moves the sense device far from the edge of saturation. Over the 17 corners of the grid, `signoff run signoff/corners.toml` (schematic with the extracted `up_core`) gives loop gains of 43.0 dB to 47.6 dB on the down loop, 43.4 dB to 46.4 dB on the feed loop and 36.7 dB to 45.2 dB on the up loop, whose worst is sf, -40 C, 1.62 V. The plan's 50 dB rule is still missed by 13.3 dB, and it stays open. The project's own rows hold every loop to 26 dB at every grid corner.
