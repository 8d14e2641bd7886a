* haviq noise: V-to-I converter and mirror referred to vin, 10 kHz to 5 MHz
.include ../build/netlist/vtoi.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/core.spice
.include ring_loads.spice

vdda vdda 0 {vdd}

* a converter into the real rings, run first to find the rings' supply voltages at each level
vlevel level_source 0 pwl(0 0.7 100n 0.7 101n 0.9 150n 0.9 151n 1.1 200n 1.1)
rlevel level_source vin_run 1k
ibias_run vdda ibias_run 10u
rbias_run vdda ibias_run 10meg
ven_run enable_source 0 pwl(0 0 10n 0 10.1n {vdd})
ren_run enable_source en_run 1k
xrun vdda 0 vin_run ibias_run en_run hold_run vring_m vring_s vtoi
xcore vring_m vring_s 0 hold_run
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6 core
xloads vdda 0 xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6
+ lm0 lm1 lm2 lm3 lm4 lm5 lm6 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ring_loads

* the converter under test, its outputs held at those voltages; the source resistor is
* the sensing network's and stays out of the figure
vin vin_source 0 dc 0.7 ac 1
rin vin_source vin 1k noisy=0
ibias vdda ibias 10u
rbias vdda ibias 10meg
xdut vdda 0 vin ibias vdda hold iring_m iring_s vtoi
vsense_m iring_m supply_m 0
vsense_s iring_s supply_s 0
vsupply_m supply_m 0 dc 0.8
vsupply_s supply_s 0 dc 0.8

* both rings are counted, so their currents add; 1 V per A
hsum_m sum middle vsense_m 1
hsum_s middle 0 vsense_s 1

.control
set num_threads=1
save v(vring_m) v(vring_s)
* the figure moves by about 0.03 uV per 100 mV of ring supply, so the step is left to
* ngspice's error control and each supply is averaged over 30 ns, 30 ns or more after
* its step
set nostepsizelimit
tran 100p 200n
meas tran ring_m_0v70 avg v(vring_m) from=70n to=100n
meas tran ring_s_0v70 avg v(vring_s) from=70n to=100n
meas tran ring_m_0v90 avg v(vring_m) from=120n to=150n
meas tran ring_s_0v90 avg v(vring_s) from=120n to=150n
meas tran ring_m_1v10 avg v(vring_m) from=170n to=200n
meas tran ring_s_1v10 avg v(vring_s) from=170n to=200n

* control variables outlive the transient's plot, where the measures sit
set supply_m_0v70 = "$&ring_m_0v70"
set supply_s_0v70 = "$&ring_s_0v70"
set supply_m_0v90 = "$&ring_m_0v90"
set supply_s_0v90 = "$&ring_s_0v90"
set supply_m_1v10 = "$&ring_m_1v10"
set supply_s_1v10 = "$&ring_s_1v10"

* every node again for the noise analyses
save all
set worst = 0

alter vin dc = 0.7
alter vsupply_m dc = $supply_m_0v70
alter vsupply_s dc = $supply_s_0v70
noise v(sum) vin dec 20 10k 5meg
let total = inoise_total * 1e6
echo noise_0v70_uvrms = $&total
if total > $worst
  set worst = "$&total"
end

alter vin dc = 0.9
alter vsupply_m dc = $supply_m_0v90
alter vsupply_s dc = $supply_s_0v90
noise v(sum) vin dec 20 10k 5meg
let total = inoise_total * 1e6
echo noise_0v90_uvrms = $&total
if total > $worst
  set worst = "$&total"
end

alter vin dc = 1.1
alter vsupply_m dc = $supply_m_1v10
alter vsupply_s dc = $supply_s_1v10
noise v(sum) vin dec 20 10k 5meg
let total = inoise_total * 1e6
echo noise_1v10_uvrms = $&total
if total > $worst
  set worst = "$&total"
end

echo vin_uvrms = $worst
.endc
.end
