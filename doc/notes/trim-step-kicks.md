# Fixed outputs kicked by a trim code step

## What fails

The `trim_step` bench writes codes 0 to 31 and 31 to 0 through the logic and prints each fixed output's largest change within 2 us (rows `kick_trim_up`, `kick_trim_dn`, `kick_trim_5u`, `kick_trim_2u5`, at most 0.1%, the plan's Trim DAC table). Over the 17 corners of the grid (`signoff sim signoff/corners.toml trim_step -j 7 --samples 0`, schematic) the sourced output moves 0.065% at most and the sunk 2.5 uA output 0.087%, but the sunk 10 uA output moves 0.138% (ss_cold_highv; 13 corners outside) and the sunk 5 uA output 0.111% (ss_cold_highv; 7 corners outside). Both rows stand in `signoff/pending` with these figures.

| Corner | iout_dn (%) | iout_5u (%) | vgn excursion (mV) |
|---|---|---|---|
| ss_cold_highv | 0.138 | 0.111 | 0.29 |
| fs_cold_highv | 0.137 | 0.108 | 0.30 |
| fs_hot | 0.132 | 0.111 | 0.58 |
| tt | 0.121 | 0.099 | 0.37 |
| ff_hot_lowv | 0.036 | 0.031 | 0.21 |

## Cause

A full-scale step moves the trim output node, the trim loop answers by moving `gc_trim` 11 mV to 12 mV for about 100 ns (ss_cold_highv), and every trim unit's drain follows its cascode's source by about 10 mV. Through the units' gate-drain capacitance that puts 0.2 mV to 0.6 mV on `vgn`, and the sunk outputs, which copy `vgn`, follow it through their loads' poles (2 pF on each diode's transconductance, about 10 ns for the 10 uA load and 40 ns for the 2.5 uA load). The 10 uA load is the fastest, so it shows the most.

## Measurement

The pin ammeters of the fixture also carry the displacement current of each load's 2 pF gate. On a 31 to 0 step the pin current of `iout_dn` showed a 0.31% spike 0.1 ns wide at sf_cold_highv while the pin moved by about 1.5 uV, which moves the next stage by about 0.002%. The bench now reads each fixed output in its load diode's channel (`vch_*` in the fixture), the current the next stage copies. The table above is that reading.

## Attempts

Each was run with the `trim_step` bench at tt unless a corner is named, on the schematic; the figures before the measurement change above are pin currents.

1. The clock stop's NOR took its sleep input from the shared `sleep` line, and every clock edge put about 40 mV on it, which the cascode gate shunts passed to the sunk outputs (0.5%). The NOR now has its own two inverters on `pd` (`pd_startup`). Fixed.
2. The trim drivers' gates on `pd_b` kicked it by 19 mV on a code step, which the sourced output's sleep devices see (1%). The drivers now take a local enable buffer (`trim_drive`). Fixed.
3. The trim amplifier's tail moved with `vd_trim` and passed 0.4 mV through the reference device's gate onto the shared `vdn_ref`. An RC filter of 95 kohm and 1.8 pF at the reference input (`trim_loop`) took the sunk outputs from 1.36% to 0.6%.
4. A switch that opens pulls its channel charge out of its cascode drain; on the bare node the dip sent the cascode into triode and its unit's drain into `vgn`. 290 fF of MIM on each steered cascode drain took the kick from 0.6% to 0.16%.
5. An RC filter of 50 kohm on the trim units' gates gave 0.05%, but the units' drains, which sit in triode in sleep, then charged slowly at wake-up and cost 0.9 us to 1.6 us of `wake_pd`. Rejected.
6. More capacitance on `gc_trim` (20 pF, 7.2 pF, then 4 pF) halved the kick, but the trim loop's tail charges it from `vss` at wake-up. With 4 pF the grid missed `wake_pd` (3 us) at fs_hot (3.11 us), ss_hot_highv, ff_hot_lowv and sf_hot. Rejected; the compensation capacitor is back to 10 um by 10 um, and `wake_pd` is met at every corner (2.85 us at fs_hot).
7. Slower break edges in the drivers (pull-down L=8) made the 0 to 31 step worse: the dump switch conducts longer and its gate bumps to 1.71 V. Smaller dump switches did not help. Rejected.
8. A tighter transient tolerance (reltol 1e-4) gave the same kicks, so they are not numerical.

## Standing

`kick_trim_dn` and `kick_trim_5u` stay in `signoff/pending` with 0.138% and 0.111% (ss_cold_highv). What is left is the `vgn` excursion itself, which more `vgn` capacitance would cut but the reference charges `vgn` alone after a supply ramp (`wake_ramp`, 2.11 us at ss_hot_rclow against 3 us), so that trade is the next to weigh.
