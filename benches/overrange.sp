* haviq overrange: ring frequency with vin at 1.3 V and at vdda
* KLU solves this circuit's matrix about 1.4 times faster than ngspice's own solver
.option klu
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ../spice/ring_wires.spice
.include ring_loads.spice

* input through the sensing network's 1 kohm: the rings start at 1.3 V, then vin steps to
* vdda. The windows open 140 ns after enable and 50 ns after the step, once f lies within
* 0.3 % of its final value at tt (the current clamp settles slowly), and last 35 ns each.
vin vin_source 0 pwl(0 1.3 185n 1.3 186n {vdd} 271n {vdd})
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
save v(vin_source) v(xm0) v(ym0) v(xs0) v(ys0)

* the 100 ps step cap holds from 5 ns before each window to its end; with nostepsizelimit
* set, ngspice caps the step at a fiftieth of the run instead, and it reads the setting
* again at every resume
set nostepsizelimit
stop when time = 145n
stop when time = 186n
stop when time = 231n
tran 100p 271n
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume

let level = v(vin_source)
let dm0 = v(xm0) - v(ym0)
let ds0 = v(xs0) - v(ys0)
wrdata overrange.dat level dm0 ds0
.endc
.end
