* alertbias power-down and start-up

.subckt pd_startup vdd vss vgn pd pd_b gc_feed gc_dn gc_up vgp vbp leg_top gc_trim clk clk_gated

* pd buffer
* L=1 on both devices, nfet_01v8 L=1 table at ff_hot: 2.9 pA/um off at VGS 0,
* pfet_01v8 L=1 under 1 fA/um, so each inverter leaks a few pA
xbuf1p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2p sleep pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n sleep pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate shunts
* W=1 L=1 off leaks 3 pA into an amplifier output at ff_hot, on sinks about 100 uA
* from 0.8 V (nfet_01v8 L=1 table: 89 uA/um at ff_hot, 125 uA/um at ss_cold)
xshfeed gc_feed sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshdn gc_dn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshtrim gc_trim sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate and tail bias shunts
* standard-VT pfet_01v8, which leaks under 1 fA/um at ff_hot where lvt leaks 0.9 nA/um
xshup gc_up pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up leg switch
* on only in sleep, where it passes 0.1 uA at a VGS of 0.7 V or more. Off, it leaks
* under 4 pA into vgp at ff_hot, because the stack holds its source at vss.
* leg_top is a port because up_core's sleep tie brings the mirror drain down to it.
xlegsw vgp sleep leg_top vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up leg, scaled copy of vgn
* a W=1 L=20 device carries 0.38 uA to 0.45 uA at vgn, below the 0.49 uA/um of the
* nfet_01v8 L=20 table because of its narrow width, so a stack of four sinks about
* 1/26 of a unit: 89 nA (ss_cold), 95 nA (tt), 100 nA (ff_hot).
* The kit models nfet_01v8 only up to L=20, so the leg cannot be one long device.
xleg1 leg_top vgn leg_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg2 leg_1 vgn leg_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg3 leg_2 vgn leg_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg4 leg_3 vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock stop's own sleep line
* Every clock edge couples about 40 mV into the NOR's sleep input. On the shared sleep
* line that reached the cascode gate shunts and moved the sunk outputs by 0.5%, and one
* inverter from pd_b still passed 0.75 mV back onto pd_b, which the sourced output's
* sleep devices see. The NOR therefore takes sleep from two inverters of its own on pd.
xclkslp1 clk_awake pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclksln1 clk_awake pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclkslp2 sleep_clk clk_awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclksln2 sleep_clk clk_awake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock stop, NOR of clk and sleep
* The sleep device is the PMOS next to vdd, so in sleep clk_gated is held low and a clock
* toggling at the pin moves only the gates and the node between the two PMOS, never a node
* charged from vdd. Awake clk_gated is clk inverted, and the logic inverts it back.
* L=0.5 keeps each device's off leakage at ff_hot in the pA range; the PMOS stack is twice
* as wide so the edges into the logic's clock inverter stay near 0.2 ns.
xclkp_sleep clk_mid sleep_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkp_clk clk_gated clk clk_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkn_clk clk_gated clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn_sleep clk_gated sleep_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwsleep sleep vss 8f
cwtop leg_top vss 3f
cwleg1 leg_1 vss 1f
cwleg2 leg_2 vss 1f
cwleg3 leg_3 vss 1f
cwclk clk_mid vss 1f
cwsleep_clk sleep_clk vss 2f

.ends pd_startup
