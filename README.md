# alertbias

alertbias is the bias-distribution macro of the receive front end of an optical-link transceiver, on SKY130 with 1.8 V devices. It takes one 10 uA reference current from the chip's bandgap and delivers a sourced 10 uA copy and sunk copies of 10 uA, 5 uA and 2.5 uA to the TIA, limiting-amplifier and CDR bias nodes. It runs from 1.62 V to 1.98 V and from -40 C to 85 C, with no trim, and it sleeps behind a power-down pin.

Every copy is a regulated-drain feedback mirror. A five-transistor amplifier senses the mirror device's drain and drives that device's output cascode, so the mirror device sees the VGS and the VDS of the reference device it copies. Matching then no longer depends on output resistance. The technique follows R. M. Secareanu and E. G. Friedman, "A High Precision CMOS Current Mirror/Divider", ISCAS 1999, sections II and III.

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
                                              4:2:1 units
    pd --[ pd_startup ]-- shunts on gc_feed, gc_dn, gc_up, vbp; start-up leg on vgp
```

The reference current enters `iref`, which is the gate line `vgn` of a self-cascoded NMOS reference, so its drain `vdn_ref` sits at 0.26 V to 0.33 V. Every NMOS copy is made of the same unit (`nfet_01v8` W=5 L=20) and hangs on `vgn`. The sourced output passes a regulated NMOS feed into a self-cascoded `pfet_01v8_lvt` diode (`vgp`) and a regulated PMOS mirror of it. The sunk outputs come from one 4:2:1 array whose four-unit group carries `iout_dn` inside the down loop, while the divided pair shares the loop's cascode gate.

| Block | File | Contents |
|---|---|---|
| ref_cell | `cir/ref_cell.sp` | 4-unit NMOS reference with self-cascode, bias leg into the tail diode `vbp` with its power-down switch |
| up_feed | `cir/up_feed.sp` | 4-unit NMOS feed with lvt cascode, lvt PMOS-input amplifier, MIM |
| up_core | `cir/up_core.sp` | 4-unit lvt PMOS reference and mirror, output cascode, NMOS-input amplifier with switched tail, MIM, dummies |
| dn_loop | `cir/dn_loop.sp` | lvt PMOS-input amplifier sensing the four-unit drain, MIM |
| div_array | `cir/div_array.sp` | 4:2:1 NMOS units with 4:2:1 lvt cascodes on one gate, dummies |
| pd_startup | `cir/pd_startup.sp` | PD buffer, shunt switches, switched start-up leg on `vgp` |
| up_mirror | `cir/up_mirror.sp` | parent of up_feed and up_core |
| alertbias | `cir/alertbias.sp` | the macro |

## Pins

| Pin | Kind | Value |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 uA sourced into the pin, which sits at 0.80 V to 0.86 V |
| pd | input | 1.8 V CMOS, high puts the macro to sleep |
| iout_up | output | 10 uA sourced, accurate down to VDD - 0.45 V |
| iout_dn | output | 10 uA sunk, accurate down to 0.45 V |
| iout_5u, iout_2u5 | output | 5 uA and 2.5 uA sunk, accurate down to 0.45 V while `iout_dn` is loaded |

`iout_dn` must be loaded and held at 0.45 V or more whenever `iout_5u` or `iout_2u5` is used. The divided pair has no loop of its own and follows the down loop's regulated drain. With `iout_dn` open, that drain collapses, the loop drives the shared cascode gate to the top of its range, and `iout_5u` at 1 V reads 2.0% to 2.1% high (`open_dn_5u_pct` of the `compliance` bench, schematic).

## Results

The figures below are the worst of the three sign-off corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C, ff_hot at 1.98 V and 85 C), from `signoff run signoff/alertbias.toml` on the schematic, with junction areas and estimated wire loads. Each output loads into the next stage's diode at its compliance point, and every error is taken against the current that enters `iref`.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Error of iout_up | 0.1% | 0.0051% | ff_hot | schematic, `signoff run` |
| Error of iout_dn | 0.1% | 0.0023% | ff_hot | schematic, `signoff run` |
| Error of iout_5u | 0.1% | 0.0078% | ss_cold | schematic, `signoff run` |
| Error of iout_2u5 | 0.1% | 0.015% | ss_cold | schematic, `signoff run` |
| Output change, 1.62 V to 1.98 V, -40 C and 85 C | 0.2% | 0.014% (iout_2u5) | ss_cold at -40 C | schematic, `signoff run` |
| iout_up error, 3 sigma of 50 mismatch samples | 1.5% | 0.78% | ss_cold | schematic, `signoff run` |
| Phase margin, up / feed / down loop | 50 deg | 64.8 / 68.5 / 67.8 deg | ff_hot, ff_hot, tt | schematic, `signoff run` |
| Wake-up after pd falls, last output within 0.5% | 3 us | 1.74 us | ss_cold | schematic, `signoff run` |
| Start-up after a 10 us supply ramp | 3 us | 0.82 us | ff_hot | schematic, `signoff run` |
| Sleep supply current | 0.5 uA | 0.21 uA | ff_hot | schematic, `signoff run` |
| Active supply current with the outputs | 120 uA | 37.8 uA | tt | schematic, `signoff run` |
| iout_up noise at 100 kHz, from .noise (stretch) | 5 pA/rtHz | 2.58 pA/rtHz | ff_hot | schematic, `signoff run` |
| Divided pair error, outputs from 0.45 V to 1 V | 0.1% (own) | 0.107% | ff_hot | schematic, `signoff run` |
| Whole macro awake, asleep, awake | 4 outputs | 4 outputs | every corner | schematic, `signoff run` |

The 0.05% stretch rows on the four errors are met at every corner. The divided pair's compliance row is the project's own and misses at ff_hot, and the comparison of the model with the transistors is not built yet. Both stand in `signoff/pending`.

The crossings that the specification's ranges allow are run outside sign-off by `make crossings` (schematic, plain ngspice). At -40 C and 1.62 V with the kit's `sf` and `fs` libraries, and at 85 C and 1.62 V with `ff`, every error stays under 0.05%, `vgp` stays at 0.62 V or more and every phase margin at 63 deg or more. The down loop's DC gain falls to 19 dB at the low-supply `ff` crossing, which is recorded in `doc/notes/amplifier-gain.md`.

The gm/ID tables that the sizing comments quote come from `make tables`, which also draws `doc/gmid.png`.

![gm/ID of the unit devices](doc/gmid.png)

## Using the project

You need ngspice, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy. The make targets install pytest, gdstk and matplotlib with pip.

You also need `signoff`, the project's sign-off command. It runs the benches at the corners and judges every row of `signoff/alertbias.toml`, which includes the locked limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim-typ` | runs the whole macro at typical in plain ngspice and prints the four currents, their errors, the supply current and the wake-up time |
| `make check` | builds the gm/ID tables, runs `signoff run signoff/alertbias.toml` and the pytest suite of the measurement code; this is what CI runs |
| `make tables` | sweeps every device type at its lengths and at tt, ss_cold and ff_hot, and stores the tables under `build/tables` |
| `make crossings` | runs the `dc` and `stab` benches at the `sf`, `fs` and low-supply `ff` crossings |

The benches in `benches/` are plain ngspice decks. Each includes `cir/up_mirror.sp`, `cir/alertbias.sp` and the fixture `benches/fixture.sp` with the Norton reference (10 uA with 20 Mohm and 1 pF returned to `vdd`) and the output loads. signoff supplies the leaf blocks and the models. The Python code in `alertbias/` turns waveforms into figures (settling time, phase margin, sleep current, compliance), and its tests are in `tests/`.

The design review of the plan and the cases found since are kept in `doc/design_review.rst`. Design failures met on the way, with their cause and fix, are in `doc/notes/`.
