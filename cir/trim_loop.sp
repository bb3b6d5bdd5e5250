* alertbias trim loop amplifier

.subckt trim_loop vdd vss vbp vdn_ref vd_trim ga_trim

* tail, two bias-leg units
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference input filter
* A code step moves vd_trim and with it the tail, which the reference device's 0.6 pF of
* gate capacitance passed onto the shared vdn_ref at 0.4 mV and into every other loop.
* 95 kohm and 1.8 pF (0.17 us) keep the kick local, a delay that only wake-up sees.
* high_po_0p35 at L=95 is 271 squares, 95.5 kohm at tt by an operating point of the
* device alone; MIM at about 2 fF/um2.
xfilter vdn_ref vdn_ref_local vss sky130_fd_pr__res_high_po_0p35 l=95
xfilter_cap vdn_ref_local vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input pair
* pfet_01v8 L=1 at 0.025 uA/um, n-well on the tail: weak inversion, gm/ID 16 (ff_hot) to 21.5
* (ss_cold), gds/ID 0.05 to 0.075 /V, VSG 0.78 V (fs, 85 C) to 1.11 V (sf, -40 C). The sense
* device's room above saturation is its VSG less the array cascode's VGS, so the pair needs the
* higher threshold of the standard device. An lvt pair with its n-well on vdd sat 66 mV inside
* triode at fs, 85 C, 1.62 V. The wide short device keeps the VSG low enough at -40 C to leave
* the tail 87 mV above its vdsat at sf, 1.62 V, and 100 um2 gives 0.83 mV sigma for the pair.
xin_ref mirror vdn_ref_local tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xin_sense ga_trim vd_trim tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* mirror load
* nfet_01v8 at 1.1 uA/um, L=10: its VGS sits within 21 mV of gc_trim at every corner of
* the grid (gc_trim 0.81 V to 0.87 V on the W=25 L=4 array cascodes), so the pair works
* at no systematic offset. W=3 L=8 sat 47 mV to 88 mV below gc_trim, W=2 L=12 57 mV to
* 63 mV above it. gds/ID about 0.02 /V at L=10.
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=10 ad=0.638 as=0.638 pd=5.78 ps=5.78
xload_out ga_trim mirror vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=10 ad=0.638 as=0.638 pd=5.78 ps=5.78

* compensation
* The array's cascode gates on gc_trim set the crossover, 1.4 MHz to 3.8 MHz with 68 deg or
* more over the 17 corners of the grid (stab bench, signoff run signoff/corners.toml,
* schematic, up_core extracted). This small MIM only keeps a floor under them. More
* capacitance would hold gc_trim closer on a code step, but the tail charges all of it
* from vss at wake-up, and 7.2 pF more cost 2 us there.
xcomp ga_trim vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
cw1 tail vss 4f
cw2 mirror vss 3f

.ends trim_loop
