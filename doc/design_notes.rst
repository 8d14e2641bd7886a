Design notes
============

Each entry is a design failure met in simulation, with its cause and the fix that the circuit now carries. Figures come from block benches at the corner named, run in ngspice on the kit's models.

V-to-I converter
----------------

Degeneration too large for the span
   With Rs at 3.2 kohm the mirror diode reached only 100 to 139 uA at vin = 1.1 V instead of 156 uA. The input device's source follows vin with a gain of 0.52 to 0.72 only, because of its finite gm and its body effect. The input device was widened to 40 um and Rs lowered to 2.21 kohm.

Follower clamp too soft
   An nfet follower from vdda onto the mirror gate, set to leave vin = 1.1 V untouched, still let the ring current rise 46 % over range, because the follower shares the excess current with the diode instead of taking it. The clamp now compares a 1/16 copy of the diode current with 12.5 uA from ibias and takes whatever exceeds 200 uA of diode current back out of each ring through an nfet mirror. It costs no headroom and adds no noise below the clamp.

Common-source limiter on the mirror
   A limiter in series with the mirror cost 0.13 V of headroom and multiplied the noise of its bias chain about 40 times (about 30 uVrms). It was dropped.

Replica current injected at the mirror input
   The pfet that injects the replica current had about 0.55 V of headroom at ff_hot while carrying up to 45 uA, so it either entered triode or, sized to avoid that, added 13.6 uVrms. The replica current now enters the input device's source node, where the injecting pfet has over 1 V of headroom and 10 kohm of degeneration keeps it quiet.

Replica diode near triode
   A W = 2 um, L = 8 um replica diode pulled the replica drain down to 0.27 V at ff_hot. It is now W = 8 um, L = 2 um with 40 kohm in series.

Bias chain noise through the floors
   The ibias chain added 9 to 10 uVrms through the 2 uA floor copies. An RC filter (500 kohm, 3 pF) on the floor gates removes it.

Floor diode on a standard pfet
   A pfet_01v8 floor diode (threshold near 1.1 V when cold) pushed the floor sink into triode and the floor fell to 1.79 uA. The floor diode is now a pfet_01v8_lvt.

Source resistors in the mirror
   Degenerating the mirror cut its flicker noise but raised the total at vin = 0.7 V. The mirror uses L = 3 um instead.

Enable switch at the bottom of Rs
   With the input branch switched off below Rs, the replica current pulled the input source up to vdda while en was low, and each enable kicked the slow filter node by 12 to 25 mV, a 1 % ring error fading over about 28 us. The switch now sits in the input device's drain, where the filter node moves by 0.06 mV at most and the switch drops 4 mV.

Tuning curve not straight
   With the first V-to-I converter the rings' compression (the frequency per current falls as the ring supply rises) outweighed the converter's own steepening, and the frequency left its least-squares line by 2.4 % to 2.8 % of span at the three corners. Making the input device smaller with a lower Rs bent the current enough at tt but not at ss_cold, because that bend and the offset follow mobility. A degenerated knee pair now adds current above about 0.9 V. Its reference is a ladder tap at 0.62 vdda, its matched devices cancel the threshold, and its tail copies the replica current, which is small where thresholds are high and so adds less bend at ss_cold, where the rings need less. The knee pair has its own enable switch, since sharing the input device's drain let the tail current flow into Rs while en was low.

Ring core
---------

Netlist port dropped by a folded line
   The interp subcircuit line has 29 ports and xschem folds it at 130 characters into a commented ``*+`` line, so the netlist lost ys6 as a port. The netlist rule now restores folded header lines along with the subcircuit line.

Span against full scale
   Rings of lvt devices only, and rings with standard pfets, reached only about 0.59 for the ss_cold span over the tt frequency at full scale, because their frequency-to-current curve bends, so they could not meet the span and the fmax rows together. Lvt pfets with standard nfets and a low 10 kohm interpolation network, whose current acts as a fixed frequency offset, raised that ratio to 0.64.

Ring supply too high with standard pfets
   Main pfets of standard threshold put the ring supply at 1.45 V to 1.6 V at full current, leaving the mirror about 0.24 V at ss_cold. The main pfets are lvt.

Long interpolation strings
   Strings of 100 kohm (0.69 um by 212 um) cut f(80 uA) by 30 % through about 15 fF of poly-to-substrate capacitance per resistor. They are 20 um long now (about 10 kohm).

Short interpolation strings
   Strings of 5 kohm squeezed the ring swing to 75 % of its supply at 13 uA. 10 kohm keeps at least 96 % from 13 uA up.

Ring at the floor current
   At 2 uA the ring falls into a weak oscillation (66 mV of swing at tt) and stops at ff_hot. This lies below the input range, and the ring recovers full swing with its edges in the row as soon as the current rises. With hold asserted all of the floor current flows through stage 0's pfet into the hold nfet, and the held supply settles at 0.37 V (tt) to 0.12 V (ff_hot), still in a defined state. Not changed.

Benches
-------

Transient step cap
   The tuning bench first took 17.5 minutes of CPU at tt, because a 20 ps print step also caps ngspice's time step and every clocked flip-flop then costs a solve each 20 ps. A 100 ps step moved the measured frequencies by 0.01 % and cut the run to about 4 minutes.

Subcircuit current probes
   ngspice's ``.probe`` ignores an instance inside a subcircuit, so the benches that measure the ring current instantiate the converter at the top level. The probe reads the current into the converter's output port, which is the negative of the ring current.

Level shifter and samplers
--------------------------

Plain cross-coupled shifter
   A plain shifter (lvt inputs, cross-coupled pull-ups) lost to its own pull-ups at low ring supply: it needed 0.82 V at ss, -40 C, 1.89 V, where the rings can sit near 0.6 V, and its rise and fall delays differed by 70 to 110 ps. The shifter now cuts each pull-up off once the latch has taken a state, so the input nfets never fight it.

Output taken from one core node
   Buffering the output from one node made the rising edge wait for the opposite pull-up, a 100 to 300 ps rise/fall difference that moved with the ring supply. The output is now a NAND latch set by one node rising and reset by the other, so both output edges follow the same kind of event.

Cut timing
   A cut driven by the node's own delayed inverter re-enabled the pull-up while the far node was still low, and the node parked at 0.9 V and oscillated. A cut at the first detection of the rising node left that node near 1.1 V, where a standard-threshold cross pfet stayed on against the input nfet. The cuts are driven from the latch, one gate after it completes, and the cross pfets are hvt.

Keepers
   Diode and half-latch keepers stalled the input nfets at low ring supply, with nodes stuck at 0.8 V to 1.0 V at tt and 0.5 V of swing. Without keepers a high node drooped to 1.24 V at ff_hot with the ring stopped and drew 10 uA. The cut pfets are lvt, and their off current holds the high node.

Current-mirror shifter
   A current-mirror shifter took less power, but its rise/fall difference moved by over 100 ps with the ring supply and its output floated below the rail. It was dropped, with the pulse-assisted pull-up tried on it, which fired on slow falling edges.

Split input fingers
   Two-finger input nfets moved the rise/fall difference at ff_hot and 0.45 V from -14 ps to -371 ps through the narrow-finger threshold shift. The inputs stay one finger.

Clock tree
   A clkbuf_16 into four clkbuf_4 gave 6 ps of skew between branches of four and three samplers and took 40 % more power than one clkbuf_16 driving all 28 flip-flops on one net, which is used.

Power over the limit
   The whole converter takes 1.98 mW at tt with vin at 1.1 V (the worst level), against the 1.8 mW row: 0.67 mW from vdda (the V-to-I converter about 0.39 mW with its replica, injection and knee tail, the rings 0.26 mW) and 1.31 mW from vddd. The level shifters take 0.21 mW against 0.12 mW in the budget, because the contention-free latch has about twice the nodes of a plain shifter. This is the first recorded attempt on the power row, which stays open.
