# Drawn up core

`layout/up_core.py` draws `up_core` with gdstk (`make layout`), and `signoff/up_core.toml` signs it off from Magic's extraction. The twelve 21 um / 20 um units stand in two rows, `D A B B A D` over `D B A A B D`, where A is a reference unit and B a mirror unit. The `vdd` bus runs between the rows and is fed from its left end, and every unit's source reaches it through the same metal1 strap of 1.6 squares and 9 vias. Each column therefore holds one reference and one mirror unit on the same point of the bus, so the two groups see the same source resistance whatever the bus carries. The self-cascodes and the sleep tie stand right of the array, with the tie's drain on a met2 stub out to the `leg_top` pin at the right edge, the output cascodes in their own well beside them, and the amplifier and the MIM below. The drain and gate lines of both rows meet on metal3 trunks at the right edge.

![up_core layout](../up_core_layout.png)

## Figures

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| err_up_pct, up path with the drawn core | 0.0052% | 0.0027% | 0.0027% | extracted, `signoff run signoff/up_core.toml` |
| Phase margin of the up loop | 64.9 deg | 66.5 deg | 65.0 deg | extracted, `signoff run signoff/alertbias.toml` (Tian's method) |

| Figure | Value | Source |
|---|---|---|
| Source resistance, reference group | 5.315 ohm (3.788 to 7.153 ohm over the tech file's corners) | drawn geometry, `python3 layout/up_core.py --wiring` |
| Source resistance, mirror group | 5.315 ohm | drawn geometry, same run |
| Difference and its error of iout_up | 0 ohm, 0% | drawn geometry, same run |
| Cell area | 13,902 um2 | extracted, `signoff run signoff/up_core.toml` |
| Wiring capacitance | 1,443 fF | extracted, same run |

The source resistances take the sheet and cut resistances of the extract section of the kit's Magic tech file (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, the typical, `hrhc` and `lrlc` variants): 0.125 ohm/sq for metal1 and metal2, 4.5 ohm per via, 9.3 ohm per mcon and 585 ohm per licon on p-diffusion at typical. Each group's figure is the mean drop at its four sources over its 10 uA, with all eight units drawing 2.5 uA. Most of it is the 61 licons of each source strip, which are the same in every unit.

## Corner of two taps

The cascode well has a tap row below the devices and a tap column beside them, since its 20 um devices reach beyond the 15 um latch-up distance of one row. The first drawing ran both taps over the same corner, and their contacts overlapped into a cut that was not a square (KLayout licon.1 and licon.3, Magic licon.1). The column now starts where the row ends, and a piece of li joins the two.

## Mismatch row with the drawn core

With the extracted core in every bench of `signoff/alertbias.toml`, `mismatch_up` (3 sigma of 50 samples at ss_cold) moved from 0.776% to 0.975% (`signoff run signoff/alertbias.toml` on the first cut's loads and reference cell, schematic before, extracted after). With the repaired loads and reference cell it reads 0.995%. The extracted netlist lists its devices in another order, so the fixed seeds give each device another draw. Over 200 samples (`signoff sim signoff/alertbias.toml dc --corner ss_cold --samples 200`, with `--schematic` for the schematic) the figure was 0.857% on the schematic and 0.911% on the extracted core with the first cut's loads and reference cell, and `make mc-lowv` on the repaired design gives 0.912% with the extracted core, against 1.5% and against the plan's 1.16%.

## Layout bench

signoff runs the `layout` command bench with `cell = "up_core"` and refuses its figures unless the command reads `$SIGNOFF_NETLIST`. The script therefore counts the extracted units by drain in that netlist and stops unless there are four on `vdp_ref` and four on `vd_up`, as its straps assume. It also stops when `build/gds/up_core.gds` is not the layout that it draws.
