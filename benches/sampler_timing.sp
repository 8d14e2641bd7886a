* haviq sampler timing: clock latency, flip-flop clock-to-output and toggle xor delays
.include ../build/netlist/lvlshift.spice
.include ../spice/sampler.spice
.include ../spice/samplers.spice

vdds vdds 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}

* clock through 50 ohm, 100 ps edges
vclk clock_source 0 pulse(0 {vdd} 0.6n 100p 100p 1.15n 2.5n)
rclk clock_source clk 50

* every ring stage at once, through 1 kohm at a 1 V ring swing: low for two clocks, which
* clear both flip-flops whatever the operating point left in them, then two clocks high
* and two low, changing mid-period
vring_p ring_p_source 0 pulse(0 1 4.35n 100p 100p 4.9n 10n)
vring_n ring_n_source 0 pulse(1 0 4.35n 100p 100p 4.9n 10n)
rring_p ring_p_source ring_p 1k
rring_n ring_n_source ring_n 1k

xsamplers vdds vddd vddc 0 clk
+ ring_p ring_p ring_p ring_p ring_p ring_p ring_p ring_n ring_n ring_n ring_n ring_n ring_n ring_n
+ ring_p ring_p ring_p ring_p ring_p ring_p ring_p ring_n ring_n ring_n ring_n ring_n ring_n ring_n
+ toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6
+ toggle7 toggle8 toggle9 toggle10 toggle11 toggle12 toggle13 samplers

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

.control
set num_threads=1
save v(vddd) v(clk) v(xsamplers.ck) v(xsamplers.xmaster0.now) v(xsamplers.xmaster0.last) v(toggle0)
* the last toggle edge lands near 14.9 ns at ss_cold
tran 10p 15.5n
let half = v(vddd)[0] / 2
let low = v(vddd)[0] * 0.2
let high = v(vddd)[0] * 0.8

* clock slew at the flip-flops' clock pins, 20 % to 80 % of the supply
meas tran clock_rise trig v(xsamplers.ck) val=$&low td=5.5n rise=1 targ v(xsamplers.ck) val=$&high td=5.5n rise=1
meas tran clock_fall trig v(xsamplers.ck) val=$&high td=5.5n fall=1 targ v(xsamplers.ck) val=$&low td=5.5n fall=1

* clock edges at 5.65, 8.15, 10.65 and 13.15 ns: the first flip-flop rises, the second
* follows, the first falls, the second follows; each toggle edge is timed from the
* flip-flop output that moved
meas tran latency trig v(clk) val=$&half td=5.5n rise=1 targ v(xsamplers.ck) val=$&half td=5.5n rise=1
meas tran first_rise trig v(xsamplers.ck) val=$&half td=5.5n rise=1 targ v(xsamplers.xmaster0.now) val=$&half td=5.5n rise=1
meas tran second_rise trig v(xsamplers.ck) val=$&half td=8n rise=1 targ v(xsamplers.xmaster0.last) val=$&half td=8n rise=1
meas tran first_fall trig v(xsamplers.ck) val=$&half td=10.5n rise=1 targ v(xsamplers.xmaster0.now) val=$&half td=10.5n fall=1
meas tran second_fall trig v(xsamplers.ck) val=$&half td=13n rise=1 targ v(xsamplers.xmaster0.last) val=$&half td=13n fall=1
meas tran xor_first_rise trig v(xsamplers.xmaster0.now) val=$&half td=5.5n rise=1 targ v(toggle0) val=$&half td=5.5n rise=1
meas tran xor_second_rise trig v(xsamplers.xmaster0.last) val=$&half td=8n rise=1 targ v(toggle0) val=$&half td=8n fall=1
meas tran xor_first_fall trig v(xsamplers.xmaster0.now) val=$&half td=10.5n fall=1 targ v(toggle0) val=$&half td=10.5n rise=1
meas tran xor_second_fall trig v(xsamplers.xmaster0.last) val=$&half td=13n fall=1 targ v(toggle0) val=$&half td=13n fall=1

let latency_ps = latency * 1e12
let clock_rise_ps = clock_rise * 1e12
let clock_fall_ps = clock_fall * 1e12
let clk_to_q_first_rise_ps = first_rise * 1e12
let clk_to_q_first_fall_ps = first_fall * 1e12
let clk_to_q_second_rise_ps = second_rise * 1e12
let clk_to_q_second_fall_ps = second_fall * 1e12
let xor_first_rise_ps = xor_first_rise * 1e12
let xor_first_fall_ps = xor_first_fall * 1e12
let xor_second_rise_ps = xor_second_rise * 1e12
let xor_second_fall_ps = xor_second_fall * 1e12
print latency_ps clock_rise_ps clock_fall_ps
print clk_to_q_first_rise_ps clk_to_q_first_fall_ps clk_to_q_second_rise_ps clk_to_q_second_fall_ps
print xor_first_rise_ps xor_first_fall_ps xor_second_rise_ps xor_second_fall_ps
.endc
.end
