alertbias trim unit stacks and split cascodes, block check

* supply and reference diode, four units at 10 uA
vdd vdd 0 {vdd}
iref vdd g 10u
xr1 g g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr2 g g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr3 g g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr4 g g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* single unit, drain held where the trim loop holds vd_trim
xunit d1 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd1 d1 0 0.32

* two and four units in series, their drains swept
xh1 h1 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xh2 d2 g h1 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd2 d2 0 0.32
xq1 q1 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq2 q2 g q1 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq3 q3 g q2 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq4 d4 g q3 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd4 d4 0 0.32

* one unit split into a quarter cascode at the output and three at the dump
xsplit s g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
vgc gc 0 0.7
xcq out gc s 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcd dump gc s 0 sky130_fd_pr__nfet_01v8_lvt w=75 l=4 ad=21.75 as=21.75 pd=150.58 ps=150.58
vout out 0 0.45
vdump dump 0 0.5

.control
set num_threads=1
op
let unit = -i(vd1)
let half_ratio = -2 * i(vd2) / unit
let quarter_ratio = -4 * i(vd4) / unit
let split_quarter_045 = 4 * i(vout) / (i(vout) + i(vdump))
echo "half_ratio_032 = $&half_ratio"
echo "quarter_ratio_032 = $&quarter_ratio"
echo "split_quarter_045 = $&split_quarter_045"

* stacks at a higher drain, as a wider cascode would hold them
alter vd2 dc = 1.0
alter vd4 dc = 1.0
alter vout dc = 1.0
op
let unit = -i(vd1)
let half_ratio = -2 * i(vd2) / unit
let quarter_ratio = -4 * i(vd4) / unit
let split_quarter_100 = 4 * i(vout) / (i(vout) + i(vdump))
echo "half_ratio_100 = $&half_ratio"
echo "quarter_ratio_100 = $&quarter_ratio"
echo "split_quarter_100 = $&split_quarter_100"
.endc
.end
