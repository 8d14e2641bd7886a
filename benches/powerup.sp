* haviq power-up: V-to-I converter output current from a supply ramp until the replica filter settles
.include ../build/netlist/vtoi.spice

* supply ramp of 1 us from zero; en follows the supply through 1 kohm
vdda vdda 0 pwl(0 0 1u {vdd})
ren vdda en 1k

* input at mid-scale through the sensing network's 1 kohm
vin vin_source 0 dc 0.9
rin vin_source vin 1k

* bias current into the pin from a 10 Mohm source, ramping with the supply
ibias vdda ibias 10u
rbias vdda ibias 10meg

* the rings stand in as their supply voltage at mid-scale; the ring currents are the figure,
* and a ring's frequency follows its current
xvtoi vdda 0 vin ibias en hold iring_m iring_s vtoi
vsense_m iring_m supply_m 0
vsense_s iring_s supply_s 0
vsupply_m supply_m 0 dc 0.9
vsupply_s supply_s 0 dc 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 400u 0 100n
let im = i(vsense_m)
wrdata powerup.dat im
.endc
.end
