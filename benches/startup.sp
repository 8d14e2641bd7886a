* haviq startup: both rings from enable at vin = 0.7 V, for 600 ns after it
* KLU solves this circuit's matrix about 1.4 times faster than ngspice's own solver
.option klu
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ../spice/ring_wires.spice
.include ring_loads.spice

vin vin_source 0 0.7
rin vin_source vin 1k

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias current into the pin from a 10 Mohm source
ibias vdda ibias 10u
rbias vdda ibias 10meg

* enable through 1 kohm after the operating point
ven enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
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
save v(enable_source) v(vring_m) v(vring_s) v(xm0) v(ym0) v(xs0) v(ys0) v(xm1) v(ym1) v(xs1) v(ys1) v(xm2) v(ym2) v(xs2) v(ys2) v(xm3) v(ym3) v(xs3) v(ys3) v(xm4) v(ym4) v(xs4) v(ys4) v(xm5) v(ym5) v(xs5) v(ys5) v(xm6) v(ym6) v(xs6) v(ys6)

* a 200 ps step cap over the whole run: the check compares each period with the last
* 200 ns to 0.5 %, and a coarser step after settling moved single periods by 0.5 %
* (design notes, flip-flops and solver in the ring benches); the last two 200 ns windows follow the settling
tran 200p 620n

let en = v(enable_source)
let vrm = v(vring_m)
let vrs = v(vring_s)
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
wrdata startup.dat en vrm vrs dm0 dm1 dm2 dm3 dm4 dm5 dm6 ds0 ds1 ds2 ds3 ds4 ds5 ds6
.endc
.end
