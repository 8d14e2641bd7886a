* haviq converter: whole circuit with the summation logic, three DC levels
* KLU solves this circuit's matrix about 1.4 times faster than ngspice's own solver
.option klu
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ../spice/ring_wires.spice
.include ../spice/sampler.spice
.include ../spice/samplers.spice
.include ../spice/haviq.spice

* one supply for each part, so that the power splits by part
vdda vdda 0 {vdd}
vdds vdds 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}

* input through the sensing network's 1 kohm: the rings start at 0.7 V, then each level
* settles 35 ns before 100 clocks are counted
vin vin_source 0 pwl(0 0.7 401n 0.7 402n 0.9 687n 0.9 688n 1.1 973n 1.1)
rin vin_source vin 1k

* bias current into the pin from a 10 Mohm source
ibias vdda ibias 10u
rbias vdda ibias 10meg

* clock through 50 ohm, 100 ps edges
vclk clock_source 0 pulse(0 {vdd} 0.6n 100p 100p 1.15n 2.5n)
rclk clock_source clk 50

* enable after the operating point, reset released after the first count
ven enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
ren enable_source en 1k
vrst reset_source 0 pwl(0 0 40n 0 40.1n {vdd})

xdut vdda vdds vddd vddc 0 vin ibias clk en
+ toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6
+ toggle7 toggle8 toggle9 toggle10 toggle11 toggle12 toggle13 haviq

* the logic's input flip-flops and their wires
ctoggle0 toggle0 0 12f
ctoggle1 toggle1 0 12f
ctoggle2 toggle2 0 12f
ctoggle3 toggle3 0 12f
ctoggle4 toggle4 0 12f
ctoggle5 toggle5 0 12f
ctoggle6 toggle6 0 12f
ctoggle7 toggle7 0 12f
ctoggle8 toggle8 0 12f
ctoggle9 toggle9 0 12f
ctoggle10 toggle10 0 12f
ctoggle11 toggle11 0 12f
ctoggle12 toggle12 0 12f
ctoggle13 toggle13 0 12f

* summation logic in Icarus; bridges switch at half the supply with explicit 1 ps delays
abridge [clk reset_source toggle13 toggle12 toggle11 toggle10 toggle9 toggle8 toggle7
+ toggle6 toggle5 toggle4 toggle3 toggle2 toggle1 toggle0]
+ [dclk drst_n dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adsp [dclk drst_n dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dc3 dc2 dc1 dc0] summation
.model summation d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dsp_cosim"]
acount [dc3 dc2 dc1 dc0] [count3 count2 count1 count0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 once XSPICE devices are present; keeping 7 runs 1.6x
* faster and moved the ring crossings by under 0.1 % over the first 200 ns at ff_hot
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vin_source) v(xdut.xm0) v(xdut.ym0) v(count3) v(count2) v(count1) v(count0) i(vdda) i(vdds) i(vddd) i(vddc)
+ v(clk) v(xdut.xsamplers.ck)

* the 100 ps step cap holds from 5 ns before each count to its end; with nostepsizelimit
* set, ngspice caps the step at a fiftieth of the run instead, and it reads the setting
* again at every resume
set nostepsizelimit
stop when time = 145n
stop when time = 401n
stop when time = 431n
stop when time = 687n
stop when time = 717n
tran 100p 973n
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume

let level = v(vin_source)
let dm0 = v(xdut.xm0) - v(xdut.ym0)
let count = 8 * v(count3) + 4 * v(count2) + 2 * v(count1) + v(count0)
let idda = -i(vdda)
let idds = -i(vdds)
let iddd = -i(vddd)
let iddc = -i(vddc)
let clock = v(clk)
let flop_clock = v(xdut.xsamplers.ck)
wrdata converter.dat level dm0 count idda idds iddd iddc clock flop_clock
.endc
.end
