* alertbias trim loop amplifier

.subckt trim_loop vdd vss vbp vdn_ref vd_trim ga_trim

* tail, two bias-leg units
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference input filter
* A code step moves vd_trim and with it the tail, which the reference device's 0.6 pF of
* gate capacitance passed onto the shared vdn_ref at 0.4 mV and into every other loop.
* 100 kohm and 1.8 pF keep the kick local, 0.3 us of delay that only wake-up sees.
* high_po at about 1.05 kohm a square, 90 squares; MIM at about 2 fF/um2.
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
* nfet_01v8 L=8 table at 0.83 uA/um, VDS 0.8 V: VGS 0.79 (ss_cold), 0.76 (tt), 0.73 V (ff_hot),
* which tracks gc_trim of the W=100 L=4 array cascodes within 15 mV, gds/ID 0.02 to 0.03 /V
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_out ga_trim mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* compensation
* The array's cascode gates on ga_trim set the crossover, 0.4 MHz to 0.9 MHz with 83 deg or
* more at every corner and crossing. This small MIM only keeps a floor under them. More
* capacitance would hold gc_trim closer on a code step, but the tail charges all of it
* from vss at wake-up, and 7.2 pF more cost 2 us there.
xcomp ga_trim vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
cw1 tail vss 4f
cw2 mirror vss 3f

.ends trim_loop
