* haviq tuning: ring frequency against input at nine DC levels
* KLU solves this circuit's matrix about 1.4 times faster than ngspice's own solver
.option klu
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ../spice/ring_wires.spice
.include ring_loads.spice

* input through the sensing network's 1 kohm: the rings start at 0.7 V, then each
* level settles 35 ns; every window holds three periods of the slowest ring in CI
* (ss, -40 C, 1.89 V: 13.1 MHz at 0.7 V) with some 15 % to spare
vin vin_source 0 pwl(0 0.7 400n 0.7 401n 0.75 585n 0.75 586n 0.8 725n 0.8 726n 0.85 845n 0.85 846n 0.9 952n 0.9 953n 0.95 1049n 0.95 1050n 1 1139n 1 1140n 1.05 1224n 1.05 1225n 1.1 1304n 1.1)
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
save v(vin_source) v(xm0) v(ym0) xvtoi:iring_m#branch
+ v(lm0) v(ls0) v(lm1) v(ls1) v(lm2) v(ls2) v(lm3) v(ls3) v(lm4) v(ls4) v(lm5) v(ls5) v(lm6) v(ls6)

* the 100 ps step cap holds from 40 ns before the first window to the end: coarse steps
* before a window can leave one level shifter with a short glitch that lasts into the
* window (design notes, flip-flops and solver in the ring benches; coarse steps between
* windows); with nostepsizelimit set, ngspice caps the step at a fiftieth of the run
* instead, and it reads the setting again at the resume
set nostepsizelimit
stop when time = 100n
tran 100p 1304n
unset nostepsizelimit
resume

let level = v(vin_source)
let dm0 = v(xm0) - v(ym0)
let im = -i(xvtoi:iring_m)
let d0 = v(lm0)
let d1 = v(ls0)
let d2 = v(lm1)
let d3 = v(ls1)
let d4 = v(lm2)
let d5 = v(ls2)
let d6 = v(lm3)
let d7 = v(ls3)
let d8 = v(lm4)
let d9 = v(ls4)
let d10 = v(lm5)
let d11 = v(ls5)
let d12 = v(lm6)
let d13 = v(ls6)
wrdata tuning.dat level dm0 im d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
.endc
.end
