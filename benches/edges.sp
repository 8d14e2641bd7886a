* haviq edges: interpolated slave crossings against master midpoints at 0.7, 0.9 and 1.1 V
* KLU solves this circuit's matrix about 1.4 times faster than ngspice's own solver
.option klu
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ../spice/ring_wires.spice
.include ring_loads.spice

* input through the sensing network's 1 kohm: the rings start at 0.7 V, then each
* level settles 25 ns; the windows (230 ns from 140 ns on, then 83 and 51 ns) hold four
* periods of a ring 20 % slower than at tt; the first opens 50 ns into the fine step,
* since a shifter's first edge after the coarse start-up can be 9 % of the spacing off
vin vin_source 0 pwl(0 0.7 370n 0.7 371n 0.9 479n 0.9 480n 1.1 556n 1.1)
rin vin_source vin 1k

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias current into the pin from a 10 Mohm source
ibias vdda ibias 10u
rbias vdda ibias 10meg

* enable through 1 kohm after the operating point
ven enable_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren enable_source en 1k

* converter, rings, their wires, and the level shifters into their flip-flops' data pins
xvtoi vdda 0 vin ibias en hold vring_m vring_s vtoi
xcore vring_m vring_s 0 hold
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6 core
xwires 0 vring_m vring_s
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6 ring_wires
xloads vddd 0
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6
+ lm0 lm1 lm2 lm3 lm4 lm5 lm6 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ring_loads
.probe i(xvtoi,7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin_source) v(xm0) v(ym0) v(xs0) v(ys0) v(xm1) v(ym1) v(xs1) v(ys1) v(xm2) v(ym2) v(xs2) v(ys2) v(xm3) v(ym3) v(xs3) v(ys3) v(xm4) v(ym4) v(xs4) v(ys4) v(xm5) v(ym5) v(xs5) v(ys5) v(xm6) v(ym6) v(xs6) v(ys6)
+ v(lm0) v(ls0) v(lm1) v(ls1) v(lm2) v(ls2) v(lm3) v(ls3) v(lm4) v(ls4) v(lm5) v(ls5) v(lm6) v(ls6)

* the 10 ps step cap holds from 30 ns before the first window on; until then the rings
* start up under nostepsizelimit, which caps the step at a fiftieth of the run. The level
* shifters need about 10 ns of the fine step before their output edges are trustworthy
* again, and ngspice reads the setting again at the resume.
set nostepsizelimit
stop when time = 90n
tran 10p 556n
unset nostepsizelimit
resume

let level = v(vin_source)
let dm0 = v(xm0) - v(ym0)
let dm1 = v(xm1) - v(ym1)
let dm2 = v(xm2) - v(ym2)
let dm3 = v(xm3) - v(ym3)
let dm4 = v(xm4) - v(ym4)
let dm5 = v(xm5) - v(ym5)
let dm6 = v(xm6) - v(ym6)
let ds0 = v(xs0) - v(ys0)
let ds1 = v(xs1) - v(ys1)
let ds2 = v(xs2) - v(ys2)
let ds3 = v(xs3) - v(ys3)
let ds4 = v(xs4) - v(ys4)
let ds5 = v(xs5) - v(ys5)
let ds6 = v(xs6) - v(ys6)
let lm0 = v(lm0)
let ls0 = v(ls0)
let lm1 = v(lm1)
let ls1 = v(ls1)
let lm2 = v(lm2)
let ls2 = v(ls2)
let lm3 = v(lm3)
let ls3 = v(ls3)
let lm4 = v(lm4)
let ls4 = v(ls4)
let lm5 = v(lm5)
let ls5 = v(ls5)
let lm6 = v(lm6)
let ls6 = v(ls6)
wrdata edges.dat level dm0 dm1 dm2 dm3 dm4 dm5 dm6 ds0 ds1 ds2 ds3 ds4 ds5 ds6 lm0 lm1 lm2 lm3 lm4 lm5 lm6 ls0 ls1 ls2 ls3 ls4 ls5 ls6
.endc
.end
