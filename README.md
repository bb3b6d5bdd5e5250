# alertbias

alertbias is the bias-distribution macro of the receive front end of an optical-link transceiver, on SKY130 with 1.8 V devices. It takes one 10 uA reference current from the chip's bandgap and delivers a sourced 10 uA copy and sunk copies of 10 uA, 5 uA and 2.5 uA to the TIA, limiting-amplifier and CDR bias nodes, and a fifth, trimmable output, `iout_trim`, which sinks (4 + code) x Iref / 16 for a 5-bit code held in a small register: 2.5 uA at code 0 to 21.875 uA at code 31 in steps of 0.625 uA, and 10 uA at the reset code 12. The code is written through `trim_we` on a clock edge and kept through sleep. It runs from 1.62 V to 1.98 V and from -40 C to 85 C, and it sleeps behind a power-down pin.

Every copy, the trim DAC's too, is a regulated-drain feedback mirror. A five-transistor amplifier senses the mirror device's drain and drives that device's output cascode, so the mirror device sees the VGS and the VDS of the reference device it copies. Matching then no longer depends on output resistance. The technique follows R. M. Secareanu and E. G. Friedman, "A High Precision CMOS Current Mirror/Divider", ISCAS 1999, sections II and III.

## Block diagram

```
           iref (from bandgap)                          vdd
             |                                           |
        [ ref_cell ]--vgn---+--------------------+       +--[ up_core ]------ iout_up
          vdn_ref  vbp      |                    |       |   PMOS reference and mirror, up loop
             |      |   [ up_feed ]--10 uA out of vgp----+
             |      |    NMOS feed copy, feed loop
             |      |
             +------+---[ dn_loop ]--gc_dn--[ div_array ]-- iout_dn, iout_5u, iout_2u5
             |      |                         4:2:1 units
             +------+---[ trim_loop ]--gc_trim--[ trim_array ]-- iout_trim
                    |      senses vd_trim         14 units on vgn, 9 steering pairs
                    |                                  ^ on[8:0], off[8:0]
                    +---[ trim_drive ]-----------------+
                           9 make-before-break drivers, vdump
                                ^ steer[8:0]
    clk, rst_n, trim_we, trim_code[4:0] --[ trim_ctrl ]  (kit cells from rtl/trim_ctrl.sv)
                                ^ clk_gated
    pd --[ pd_startup ]-- shunts on gc_feed, gc_dn, gc_trim, gc_up, vbp; start-up leg on vgp;
                          clock stop (NOR of clk and sleep)
```
The reference current enters `iref`, which is the gate line `vgn` of a self-cascoded NMOS reference, so its drain `vdn_ref` sits at 0.28 V to 0.36 V. Every NMOS copy is made of the same unit (`nfet_01v8` W=5 L=20) and hangs on `vgn`. The sourced output passes a regulated NMOS feed into a self-cascoded `pfet_01v8_lvt` diode (`vgp`) and a regulated PMOS mirror of it. The sunk outputs come from one 4:2:1 array whose four-unit group carries `iout_dn` inside the down loop, while the divided pair shares the loop's cascode gate.

| Block | File | Contents |
|---|---|---|
| ref_cell | `cir/ref_cell.sp` | 4-unit NMOS reference with self-cascode, bias leg into the tail diode `vbp` with its power-down switch |
| up_feed | `cir/up_feed.sp` | 4-unit NMOS feed with lvt cascode, PMOS-input amplifier (`pfet_01v8` W=100 L=1 pair, n-well on its tail), 0.65 pF MIM |
| up_core | `cir/up_core.sp`, drawn by `layout/up_core.py` | 4-unit lvt PMOS reference and mirror, output cascode, NMOS-input amplifier with switched tail, 1.6 pF MIM, dummies, sleep tie of the mirror drain to `leg_top` |
| dn_loop | `cir/dn_loop.sp` | PMOS-input amplifier (`pfet_01v8` W=100 L=1 pair, n-well on its tail) sensing the four-unit drain, 0.2 pF MIM |
| div_array | `cir/div_array.sp` | 4:2:1 NMOS units with 4:2:1 lvt cascodes (W=100 L=4) on one gate, dummies |
| pd_startup | `cir/pd_startup.sp` | PD buffer, shunt switches (also on `gc_trim`), switched start-up leg on `vgp`, whose top (`leg_top`) takes the mirror drain in sleep, and the clock stop: a NOR of `clk` and its own sleep line whose sleep device is the PMOS next to `vdd` |
| trim_array | `cir/trim_array.sp` | 14 NMOS units on `vgn` (the sensed unit, always in the output, seven segments, a half of two and a quarter of four units in series), their lvt cascodes on `gc_trim` at one current density (W=25 L=4 a unit), nine NMOS steering pairs to `iout_trim` or `vdd`, MIM reservoirs on the steered cascode drains, dummies |
| trim_loop | `cir/trim_loop.sp` | PMOS-input amplifier (`pfet_01v8` W=100 L=1 pair) sensing `vd_trim` against an RC-filtered `vdn_ref`, 0.2 pF MIM |
| trim_drive | `cir/trim_drive.sp` | nine make-before-break drivers, the dump gates' high level `vdump` from a replica switch, both switches of each pair open in sleep, a local enable buffer |
| trim_dac | `cir/trim_dac.sp` | parent of trim_array, trim_loop and trim_drive |
| trim_ctrl | `rtl/trim_ctrl.sv`, placed and routed by `make flow` | reset synchroniser, code register reset to 12, thermometer decoder, switch register reset asynchronously to the pattern of code 12, latch-based clock gate for the write cycle and the one after it; run as Icarus through d_cosim in the code-step, macro and ramp benches, and as the routed netlist of the kit's `sky130_fd_sc_hd` cells, clock tree included, at transistor level in the sleep and active benches |
| up_mirror | `cir/up_mirror.sp` | parent of up_feed and up_core |
| alertbias | `cir/alertbias.sp` | the macro, 17 pins |

## Pins

| Pin | Kind | Value |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 uA sourced into the pin, which sits at 0.787 V (sf, 85 C, 1.62 V) to 0.856 V (fs, -40 C, 1.98 V) over the corner grid (`viref_v` of the `dc` bench, `signoff run signoff/corners.toml`, schematic with the extracted `up_core`) |
| pd | input | 1.8 V CMOS, high puts the macro to sleep |
| iout_up | output | 10 uA sourced, accurate down to VDD - 0.45 V |
| iout_dn | output | 10 uA sunk, accurate down to 0.45 V |
| iout_5u, iout_2u5 | output | 5 uA and 2.5 uA sunk, accurate down to 0.45 V while `iout_dn` is loaded |
| clk | input | 1.8 V CMOS, up to 50 MHz; stopped at the pin in sleep |
| rst_n | input | low resets the code to 12, asynchronously; released through two flops |
| trim_we | input | high loads `trim_code` on a rising edge of `clk` |
| trim_code0 to trim_code4 | input | the code, binary, `trim_code0` the least significant bit |
| iout_trim | output | (4 + code) x Iref / 16 sunk, 0.625 uA a code step, accurate down to 0.45 V |

A code is written only while the macro is awake: `trim_we` must be low from one clock period before `pd` rises until one clock period after it falls, because `pd` is asynchronous to `clk` and the clock stop can cut a pulse short. A write needs two rising edges of `clk`: the first, with `trim_we` high, loads the code register, and the second moves the switches, so `iout_trim` changes one clock period after the write. The chip's power-on reset holds `rst_n` low while the supply ramps, and a code written before sleep is held through it.

`iout_dn` must be loaded and held at 0.45 V or more whenever `iout_5u` or `iout_2u5` is used. The divided pair has no loop of its own and follows the down loop's regulated drain. With `iout_dn` open, that drain collapses, the loop drives the shared cascode gate to the top of its range, and `iout_5u` at 1 V reads 1.7% to 2.1% high (`open_dn_5u_pct` of the `compliance` bench over the 17 corners of `make corners`).

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with its minimum, typical and maximum over the corners, its source and the run that made it, with the main curves. It is generated by `make datasheet`.

The table gives the worst figure of the three sign-off corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C, ff_hot at 1.98 V and 85 C) from `signoff run signoff/alertbias.toml`, and the worst of the 14 further corners of the grid from `make corners` (`signoff run signoff/corners.toml`). The grid holds every combination of the `ss`, `ff`, `sf` and `fs` libraries with -40 C and 85 C and with 1.62 V and 1.98 V, and `ss` at 85 C, 1.62 V and `ff` at -40 C, 1.98 V take the passives against their transistors. Both runs simulate the schematic of every block but `up_core`, which is simulated from its Magic extraction, with junction areas and estimated wire loads on the schematic blocks. Each output loads into the next stage's diode at its compliance point, 0.45 V from its own rail, and every error is taken against the current that enters `iref`. The trim logic runs as the kit's cells at transistor level (the routed netlist of `make flow`, with its clock tree and hold buffers) in the `sleep` and `active` benches, as Icarus through d_cosim, with a kit buffer at transistor level on each output, in `trim_step`, `macro` and `ramp`, and as bench sources through the kit's buffer cells in the static benches and `wake`. The rows marked unmet stand in `signoff/pending` with their cause and the attempts behind them.

| Figure | Limit | Sign-off corners | Grid |
|---|---|---|---|
| Error of iout_up | 0.1% | 0.0036% (tt) | 0.0051% (fs, 85 C, 1.62 V) |
| Error of iout_dn | 0.1% | 0.0012% (ff_hot) | 0.0018% (fs, 85 C, 1.98 V) |
| Error of iout_5u | 0.1% | 0.0012% (ff_hot) | 0.0018% (fs, 85 C, 1.98 V) |
| Error of iout_2u5 | 0.1% | 0.0012% (ff_hot) | 0.0018% (fs, 85 C, 1.98 V) |
| Error of iout_trim at the reset code 12 | 0.1% | 0.0011% (tt) | 0.0028% (fs, 85 C, 1.98 V) |
| Error of iout_up, up path with the extracted up_core (`signoff run signoff/up_core.toml`) | 0.1% | 0.0036% (tt) | not run |
| Output change, 1.62 V to 1.98 V, at -40 C and 85 C | 0.2% | 0.0010% (iout_up, ss_cold at 85 C) | 0.0025% (iout_up, sf at -40 C) |
| iout_trim change, 1.62 V to 1.98 V, at -40 C and 85 C | 0.2% | 0.0004% (ss_cold at 85 C) | 0.0004% (fs at 85 C) |
| iout_up error, 3 sigma of 50 mismatch samples | 1.5% | 0.78% (ss_cold, larger end of mean -/+ 3 sigma) | not run |
| Trim DNL / INL, 3 sigma of 50 mismatch samples (own rows) | 0.5 / 1 LSB | 0.15 / 0.26 LSB (ss_cold, larger end), no falling code in any sample | not run |
| Phase margin, up / feed / down / trim loop | 50 deg | 64.9 / 63.8 / 82.4 / 68.9 deg | 63.8 / 62.6 / 82.2 / 68.0 deg |
| DC loop gain, up / feed / down / trim loop (own rows) | 26 dB | 42.5 / 44.2 / 44.0 / 42.6 dB | 36.7 / 43.4 / 43.0 / 40.9 dB |
| Saturation margin of the amplifier pairs, up / feed / down / trim (own rows) | 50 mV | 175 / 415 / 345 / 272 mV | 85 / 324 / 270 / 187 mV |
| Saturation margin of the amplifier loads, up / feed / down / trim (own rows) | 50 mV | 273 / 473 / 495 / 507 mV | 212 / 461 / 483 / 495 mV |
| Wake-up after pd falls, last output (iout_trim among them) within 0.5% | 3 us | 2.76 us (ff_hot) | 2.85 us (fs, 85 C, 1.62 V) |
| Start-up after a 10 us supply ramp, logic in reset and clk idle until 3 us after it | 3 us | 1.86 us (ss_cold) | 2.11 us (ss, 85 C, 1.62 V, low resistors and capacitors) |
| Sleep supply current, ff_hot, routed netlist with clk at 50 MHz, largest of codes 0, 12, 31 | 0.5 uA | 0.218 uA | not run |
| Output current asleep, after a pd edge (own rows) | 10 nA | 2.74 nA (iout_dn, ff_hot); iout_trim 0.17 nA | 3.44 nA (iout_dn, sf, 85 C, 1.62 V); iout_trim 0.20 nA |
| Active supply current with the outputs, tt, routed logic clocked at 50 MHz, largest of codes 0, 12, 31 | 120 uA | 85.4 uA (code 0) | not run |
| iout_up noise at 100 kHz, from .noise (stretch) | 5 pA/rtHz | 2.58 pA/rtHz (ff_hot) | 2.61 pA/rtHz |
| Output distance from its rail (own rows) | 0.445 V to 0.455 V | 0.4493 V to 0.4498 V | 0.4493 V to 0.4498 V |
| Divided pair error, outputs from 0.45 V to 1 V (own rows) | 0.1% | 0.075% (ff_hot) | 0.085% (ss, 85 C, 1.98 V) |
| Trim DNL / INL against (4 + code) x Iref / 16 (own rows) | 0.1 LSB | 0.227 / 0.227 LSB (ff_hot), unmet | 0.227 / 0.227 LSB (ff, 85 C, 1.62 V), unmet |
| Trim half / quarter stack against half / a quarter of a unit (own rows) | 0.05 LSB | 0.123 / 0.104 LSB (ff_hot), unmet | 0.123 / 0.104 LSB (ff, 85 C, 1.62 V), unmet |
| Trim codes whose current falls (own row) | 0 | 0 | 0 |
| iout_trim at code 31, 0.45 V to 1 V (own row) | 0.1% | 0.65% (ff_hot), unmet | 0.65% (ff, 85 C, 1.62 V), unmet |
| Trim settling to 0.5 LSB, steps 0 to 31 / 31 to 0 / 15 to 16, with `iout_trim` held 0.45 V above vss at both codes (own rows) | 1 us | 0.098 / 0.141 / 0.083 us (ss_cold) | 0.100 / 0.053 / 0.082 us |
| Fixed outputs' largest change within 2 us of a full-scale code step, up / dn / 5u / 2u5 (own rows) | 0.1% | 0.051 / 0.136 / 0.110 / 0.079% (ss_cold), dn and 5u unmet | 0.065 / 0.138 / 0.111 / 0.087%, dn and 5u unmet |
| Codes through the logic in the macro run outside 1% (own row) | 0 | 2 (codes 3 and 7, the stacks' deficit), unmet; the code written before sleep is held after wake | 2 at every corner, unmet |
| Trim logic: Icarus bench failures / unknown outputs after reset | 0 | 0 / 0 | not run (no process corner) |
| Trim logic after the kit's OpenROAD flow: routing, antenna and unrouted-net violations (routed logic, `flow` bench) | 0 | 0 | not run (no process corner) |
| Trim logic at 50 MHz, 5% derate: worst setup / hold slack, slow and fast Liberty (routed logic with its SPEF in OpenSTA, `flow` bench) | 0 ns | 0 / 0.307 ns (slow), 1.258 / 0.115 ns (fast) | not run (no process corner) |
| Whole macro awake, asleep, awake | 4 outputs | 4 outputs | 4 outputs |
| Source wiring of the drawn up_core, error of iout_up (own row) | 0.01% | 0% | drawn geometry |
| Model against transistors, iout_up error over 1.62 V to 1.98 V at tt (model against the same netlists, `model` bench) | 0.05 pp | 0.00005 pp | not run |
| Model against transistors, share of its own bound (own row) | 1 | 0.33 (ss_cold) | not run |
| Model against transistors, 3-sigma DNL of iout_trim over mismatch, share of the transistors' figure (own row; model against the record of `make mc-trim`, `model` bench) | 0.25 | 0.046 (ss_cold) | not run |

The trim settling rows come from the `trim_step` bench, where the next stage's diode on `iout_trim` takes its supply from a replica at the output's own current, which holds the pin. Into a diode on a fixed supply the pin moves with the code, and `iout_trim` settles more slowly than these figures.

The 0.05% stretch rows on the four errors are met at every corner of the grid. The 3 sigma of `iout_up` over 200 mismatch samples at ss_cold is 0.86% (0.89% at the larger end of mean -/+ 3 sigma, `make mc-lowv`, recorded in `doc/results/mc-lowv.md` with the other outputs), `make mc-grid` records 50 samples at the two grid corners with the least amplifier headroom in `doc/results/mc-grid.md`, and `doc/results/corners.md` holds every row at every corner of the grid. The model's figures are in `doc/results/model.md` (`make model`): it predicts the error of `iout_up` within 0.00007 pp and the sunk errors within 0.00004 pp of the transistors over the supply sweep at the three sign-off corners, a mismatch sigma of `iout_up` of 0.345% at ss_cold against 0.288% from 200 samples of the schematic with the extracted `up_core` (`make mc-lowv`), and a yield of the 1.5% bias budget of 99.9985% at ss_cold. The same record shows the model and the transistors moving together on a design slip that the model is not tuned on (the feed amplifier's loads at 80% of their width).

The datasheet checks every record against `signoff run signoff/alertbias.toml`. The corners record is checked row by row at the sign-off corners, the mismatch record by its nominal errors at ss_cold, and the model record by its transistor errors against the signed errors of the `dc` bench. A figure more than 0.1% from the sign-off run's own value (and, for the model record's transistor errors, also more than 1e-6 percentage points, since the model bench solves a supply sweep where the `dc` bench solves an operating point) marks every row taken from that record as stale, with the figure that differs, and a record missing such a figure stops `make datasheet`.

signoff's tables label the macro's figures "schematic", although their runs simulate `up_core` from its extraction, which the run's cell list (`cells.spice`) shows. The records in `doc/results/` name the extracted block.

## The drawn core

`up_core` is drawn by `layout/up_core.py`, a short gdstk script (`make layout`, 13,902 um2). The reference units (A) and mirror units (B) stand common-centroid in two rows, `D A B B A D` over `D B A A B D`, with the `vdd` bus between the rows. Every unit's source reaches that bus through the same strap, and each column holds one reference and one mirror unit on the same point of the bus, so the two groups see the same source resistance. A capacitance extraction cannot see that resistance, so the `layout` bench of `signoff/up_core.toml` computes it from the drawn geometry and the kit's sheet and via resistances: 5.3 ohm for each group at typical and a difference of 0 ohm (12.5 ohm would move `iout_up` by 0.1%). DRC (Magic and KLayout), LVS (netgen) and extraction run through `signoff run signoff/up_core.toml`, which also plants a drain strapped to the wrong net and shows that LVS refuses it.

![up_core layout](doc/up_core_layout.png)

The gm/ID tables that the sizing comments quote come from `make tables`, which also draws `doc/gmid.png`.

![gm/ID of the unit devices](doc/gmid.png)

## The trim logic's flow

`make flow` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform `sky130hd`) on `rtl/trim_ctrl.sv` through one script, `alertbias/flow.py`, with the design's `flow/config.mk` and `flow/constraint.sdc`. The clock is `clk_gated`, the pin clock after the clock stop in `pd_startup`, at 50 MHz. The flow repairs timing at two corners (`CORNERS = slow fast`, the kit's `ss_n40C_1v60` and `ff_n40C_1v95` Liberty of `sky130_fd_sc_hd`) with a hold margin of 0.1 ns, and the SDC derates every cell and net by 5%. `trim_we` and `trim_code` are budgeted as coming from a chip register on the rising edge of `clk` (the falling edge of `clk_gated`), within 40% of the period, `rst_n` is asynchronous and reaches only the two synchroniser stages, and the `steer` outputs, which drive static switch drivers, must settle within the cycle. The flow's own `make lvs` fails as installed and is not run; the logic's function at transistor level is shown by the `sleep`, `active` and `macro` benches instead.

The `flow` command bench of both sign-off configurations runs the same script in its own folder. It sums the detailed router's violations, the antenna check's and the unrouted nets into `violations`, and it times the routed logic with OpenSTA and the flow's SPEF, one Liberty loaded at a time, for the worst setup and hold slack at each corner, the setup and hold of `trim_code` and `trim_we` at the logic's ports, and the highest clock frequency. In `signoff sim signoff/alertbias.toml flow --corner tt` the routed logic has 80 cells (932 um2 of cell area, 186 instances with tap and fill cells, on a die of 42.4 um by 42.4 um), 0 violations, a worst setup slack of 0 ns at slow (a path into the clock gate's latch, which borrows) and 1.26 ns at fast, and a worst hold slack of 0.307 ns at slow and 0.115 ns at fast. The flow inserts 14 delay cells to repair hold on the write inputs and the synchronised reset (`doc/notes/flow-hold-repair.md`), and its clock tree is built from `clkbuf_4`, since the flow's own choice of larger buffers raised the active current by 12 uA more (`active` bench at tt with `signoff sim`, schematic with the routed logic, `doc/notes/flow-clock-power.md`). The script types the routed netlist out as a SPICE subcircuit of the kit's cells, clock buffers and delay cells included, and the `sleep` and `active` benches run it (`doc/notes/flow-netlist-typing.md`). The flow takes about 70 s of wall time with two threads.

## The model

The `model` package computes each output's error from block runs, with no figure of the whole macro. Each mirror's error is its VDS error times gds/ID plus its leakage over ID, and the VDS error is the loop amplifier's systematic offset plus its output shift over its gain. The divided pair adds its cascode's VGS shift with output voltage, and `iout_up` carries the feed's error and the up core's. The `model` command bench of `signoff/alertbias.toml` runs each leaf block alone at the corner's process and temperature over the supply sweep (`up_core` from its extraction), takes the parameters from those runs, and runs the whole macro over the same sweep to print `agree_up_pp`. The locked bound of 0.05 pp is far wider than the transistors' own error, so the bench also prints that difference over a tenth of the transistors' largest `iout_up` error on the sweep (floor 0.0002 pp) as `agree_up_ratio`, which the project's row model_tracking holds to 1 at each sign-off corner. A block run that the model cannot read, such as a loop with no gain at some supply point, stops the bench with an error that names the block, and no figure is printed. Mismatch sigma comes from the kit's threshold matching and the units' gm/ID, noise from `.noise` block runs, and the yield of the 1.5% budget from all four. `doc/notes/model-gain.md` explains where the amplifier's gain is taken.

The model gives each code of the trim DAC as 4 (1 + e0) (1 + the sum of share x r over the steered sources) in LSB of Iref / 16, where e0 is the sensed unit's error (its gds/ID times the trim loop's VDS error, from the `trim_loop` block run, plus its residual) and r is the current of the quarter stack, the half stack or a segment over its share of the sensed unit, from a run of the trim array with `vd_trim` held at `vdn_ref` (`doc/notes/model-trim-dac.md`). From these it predicts the systematic DNL and INL at each corner, which `make model` records beside the `trim` bench's (model against the schematic with the extracted `up_core`): 0.1157, 0.1730 and 0.2267 LSB of DNL from the model at ss_cold, tt and ff_hot against 0.1157, 0.1730 and 0.2266 LSB from the transistors. At ss_cold a block run of 100 fixed-seed mismatch samples of the trim and reference units gives the sigma of a unit (0.284%), a half stack (0.215%), a quarter stack (0.166%) and the reference group (0.152%), and the model draws the DAC 10,000 times with a fixed seed: a 3-sigma DNL of 0.157 LSB and INL of 0.258 LSB, against 0.150 and 0.263 LSB over the transistors' 50 samples (`make mc-trim`, schematic with the extracted `up_core`), and no draw outside a monotonic DAC with DNL within 0.5 LSB and INL within 1 LSB. The project's row model_trim_tracking holds the difference of the two 3-sigma DNL figures to a quarter of the transistors' figure at ss_cold (0.046 in `make model`).

## Using the project

You need ngspice (with its d_cosim code model), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and OpenSTA (`sta`), Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy. The make targets install pytest, gdstk and matplotlib with pip.

You also need `signoff`, the project's sign-off command. It runs the benches at the corners and judges every row of `signoff/alertbias.toml` (the whole macro at the sign-off corners, which includes the locked limits of the specification), of `signoff/corners.toml` (the same rows at all 17 corners of the grid, save the DAC's three mismatch rows, which run once at ss_cold in `signoff/alertbias.toml`; both include `signoff/macro.toml`, which holds the cells, benches, rows and faults) and of `signoff/up_core.toml` (the drawn core, with DRC, LVS and extraction). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`; it is not a sign-off. `signoff/up_core.toml` ends in SIGNOFF PASS. `signoff/alertbias.toml` and `signoff/corners.toml` end in SIGNOFF OPEN: `signoff/pending` lists the trim DAC's linearity, compliance and code-sequence rows, which the series stacks of its half and quarter miss (`doc/notes/trim-stack-deficit.md`), the kick of a code step on `iout_dn` and `iout_5u` (`doc/notes/trim-step-kicks.md`), and the plan's 50 dB rule for the loop amplifiers' gain, which no locked row judges. Each row gives its best figure. It also lists, under keys of the project's own, the parts not built yet: the drawing of every block but `up_core` (with `n_units`, the one array of matched NMOS units), the macro's assembly and the centroid rows with their planted layout fault. `signoff run --release` therefore fails on both configurations: a release admits only rows that the specification's owner has marked out of reach, and none is marked.

| Command | What it does |
|---|---|
| `make sim-typ` | runs the `dc` and `wake` benches at tt with `signoff sim` and prints the four currents, their errors, the supply current and the wake-up time |
| `make rtl` | compiles `rtl/trim_ctrl.sv` with Icarus for d_cosim (`build/rtl/trim_ctrl.vvp`); every simulation target runs it first |
| `make flow` | places and routes `rtl/trim_ctrl.sv` with the kit's OpenROAD flow (`alertbias/flow.py` with `flow/config.mk` and `flow/constraint.sdc`), times it with OpenSTA at the slow and fast Liberty, and types the routed netlist out as a SPICE subcircuit of the kit's cells (`build/flow/trim_ctrl_routed.sp`, generated by `alertbias/gates.py`, not committed) for the `sleep` and `active` benches; every simulation target runs it first, and it reruns only when its sources change |
| `make layout` | draws `up_core` into `build/gds/up_core.gds` and redraws `doc/up_core_layout.png` |
| `make extract` | extracts `up_core` with `signoff extract` into `build/extracted/up_core.spice` |
| `make check` | builds the gm/ID tables, the layout and the trim logic, runs `signoff run` on `signoff/alertbias.toml`, `signoff/up_core.toml` and `signoff/corners.toml`, writes the datasheet and runs the pytest suite of the measurement code and the model; CI runs it as `make -j4 --output-sync=target check`, so that the three sign-off runs, the tables and the tests run side by side |
| `make tables` | sweeps every device type at its lengths and at tt, ss_cold and ff_hot, and stores the tables under `build/tables` |
| `make corners` | runs `signoff run signoff/corners.toml` (every row at the three sign-off corners and the 14 further corners of the grid, save the DAC's mismatch rows) and records its table, failures too, in `doc/results/corners.md` and `doc/results/corners.csv` |
| `make mc-lowv` | runs 200 mismatch samples of the `dc` bench at ss_cold with `signoff sim`, and one run with mismatch off, and records the nominal, mean, sigma and 3 sigma of each output's error in `doc/results/mc-lowv.md`, and every sample in `doc/results/mc-lowv.csv` |
| `make mc-grid` | runs 50 mismatch samples of the `dc` bench, and one run with mismatch off, at each of the two corners of `doc/results/corners.csv` whose smallest amplifier headroom (rows sat_up_pair to sat_dn_load) is least, and records the choice, the commands, the statistics and every sample in `doc/results/mc-grid.md` and `mc-grid.csv`; it stops if `corners.csv` holds no headroom rows |
| `make mc-trim` | runs 50 mismatch samples of the `trim` bench at ss_cold with `signoff sim`, the same seeds as the DAC's mismatch rows of `signoff/alertbias.toml`, and records every sample's DNL, INL and falling codes and their 3-sigma figures in `doc/results/mc-trim.md` and `mc-trim.csv`, which the `model` bench reads for its DAC row |
| `make model` | runs the `model` bench at tt, ss_cold and ff_hot with `signoff sim`, and once more at tt on a copy with the feed amplifier's loads narrowed, and records the model's figures and its supply sweeps against the transistors in `doc/results/model.md`, `model.csv` and `model_sweep.csv` |
| `make datasheet` | runs `make signoff`, then writes `doc/datasheet.md` and its plots in `doc/datasheet/` from signoff's tables and the records in `doc/results/` |

`make corners`, `make mc-lowv`, `make mc-grid`, `make mc-trim` and `make model` take a few minutes and are not part of CI; run `make mc-trim` before `make model`, and run `make corners` before `make mc-grid`. Their records name the command and the date of the run.

The transient benches that the trim DAC added are the costly part of the sign-off runs. Their CPU time at tt on this machine (`/usr/bin/time` around `signoff sim signoff/alertbias.toml BENCH --corner tt --samples 0`, user time, one ngspice thread):

| Bench | CPU time at tt | What it simulates |
|---|---|---|
| `trim_step` | 15 s | 16 us, logic in d_cosim, five writes in clock bursts |
| `macro` | 25 s | the macro awake, asleep and awake, logic in d_cosim, four writes |
| `wake` | 8 s | a pd edge and the wake-up |
| `ramp` | 11 s | a 10 us supply ramp, logic in reset, clock idle |
| `sleep` | 149 s | three runs of 55 us, routed netlist at transistor level, 10 clock periods at the end of each; at ff_hot only |
| `leak` | 6 s | three runs of 55 us, switches set from the code pins, no clock |
| `active` | 216 s | 2.4 us of a 50 MHz clock, routed netlist at transistor level, three writes; at tt only |
| `flow` | 75 s | the kit's OpenROAD flow and OpenSTA at two Liberty corners, two threads (109 s of wall time); once a run |

The `stab` bench runs one macro eight times, once for each injection; eight copies of the macro in one deck took 200 s at tt, most of it in ngspice's set-up of the devices, whose cost grows faster than their count, and now take 7 s with the same figures at all 17 corners. A clean clone's `.ci/run` with an empty HOME, with the specification's shared folder beside it so that signoff's lock check runs, took 897 s (14.9 min) of wall time on this machine's 8 cores, on 2026-12-25 at commit 21c4b6f, ending in SIGNOFF PASS for `signoff/up_core.toml` and SIGNOFF OPEN, with only the rows of `signoff/pending` failing, for `signoff/alertbias.toml` and `signoff/corners.toml`. `make flow` ran first, in 69 s of wall time (85 s of CPU time) for the flow itself. The three sign-off runs then went side by side: the rows of `signoff/alertbias.toml` took 578 s and its planted faults 105 s, the rows of `signoff/corners.toml` 732 s and its faults 87 s, and `signoff/up_core.toml` under a minute; the tests ran beside them in 117 s. Each sign-off run runs the `flow` bench once, in its own folder. `signoff run --release` on `signoff/alertbias.toml` and `signoff/corners.toml` (run once each on this machine, not in CI) ends in SIGNOFF FAIL with the eight DAC rows of `signoff/pending` as the only failures: every other row, the lock check and the planted faults pass.

The benches in `benches/` are plain ngspice decks. Each includes `cir/up_mirror.sp`, `cir/alertbias.sp` and the fixture `benches/fixture.sp` with the Norton reference (10 uA with 20 Mohm and 1 pF returned to `vdd`) and the output loads, and signoff supplies the leaf blocks and the models. The `stab` bench measures each loop, the trim loop's too, by Tian's method at its `ga`/`gc` break. The trim DAC has its own benches: `trim` runs every code statically, `trim_stack` compares each series stack with one unit, `trim_step` runs the logic in d_cosim (Icarus) and writes codes 0 to 31, 31 to 0, 15 to 16 with the clock in short bursts, and `logic` (a command bench, `alertbias/logic.py`) builds and runs the self-checking Icarus bench `rtl/trim_ctrl_tb.sv`. `macro` writes a code sequence through the logic in d_cosim with a code held through sleep, and `ramp` holds the logic in reset through the supply ramp with `clk` idle until 3 us after it. `sleep` and `active` run the routed netlist of `make flow` at transistor level: `sleep` runs one macro three times, at codes 0, 12 and 31, with `clk` toggling at the pin, and `active` clocks the logic at 50 MHz at tt. `leak` takes each output's current asleep at every corner with the switches set from the code pins, because the routed logic in the `sleep` bench at all 17 corners would have put CI over its time (`doc/notes/ci-time.md`). The fixed outputs' kick in `trim_step` is read in each load diode's channel, the current the next stage copies. The Python code in `alertbias/` turns waveforms into figures (settling time, loop gain and phase margin, sleep current and output leakage after a `pd` edge, compliance, and each amplifier's saturation margin from the operating point), reads signoff's figures for the records, and computes the source wiring of the drawn core, and `alertbias/datasheet.py` writes the datasheet. Their tests and the model's are in `tests/`. The planted faults in `tests/faults/` are a swapped input pair in the down loop (caught by error_dn), the feed loop's sense gate moved to the cascode's drain (caught by error_up, while the model bench refuses the patched copy with a clear error), one feed unit drawn 5% wide (caught by error_up, with the model's figure moving to the same 1.386% at tt), a flipped sign in the model's feed term (caught by model_tracking at each sign-off corner), a unit drain of `up_core` strapped to the wrong net (caught by LVS), an off-by-one in the trim logic's thermometer decoder (caught by logic_bench), and one trim segment's cascode gate tied to `vgn` (caught by error_trim at ff_hot, 0.140%; the DNL row that the plan names is unmet without it). `tests/faults/up_feed_load_narrow.patch` is not planted by signoff: it is the deliberate test bug (the feed amplifier's loads narrowed to 80%) that `make model` applies to a copy to run the model on.

The design review of the plan and the cases found since are kept in `doc/design_review.rst`. Design failures met on the way, with their cause and fix, are in `doc/notes/`.
