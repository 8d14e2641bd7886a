* haviq mismatch: one sample of the interpolated edge at 125 MHz
* KLU solves this circuit's matrix about 1.4 times faster than ngspice's own solver
.option klu
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ../spice/ring_wires.spice
.include ring_loads.spice

* the input that runs the rings at 125 MHz at the typical corner
.param vin_125mhz = 1.25
vin vin_source 0 {vin_125mhz}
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
save v(vin_source) v(xm0) v(ym0) v(xm1) v(ym1) v(xm2) v(ym2) v(xm3) v(ym3) v(xm4) v(ym4) v(xm5) v(ym5) v(xm6) v(ym6) v(xs3) v(ys3)
* a 50 ps step cap halves the run against 20 ps and moved sample 1's error by 0.007 %;
* it holds from 5 ns before the window (25 ns, three periods), and until then
* nostepsizelimit caps the step at a fiftieth of the run
set nostepsizelimit
stop when time = 115n
tran 50p 145n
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
let ds3 = v(xs3) - v(ys3)
wrdata mismatch.dat level dm0 dm1 dm2 dm3 dm4 dm5 dm6 ds3
.endc
.end
