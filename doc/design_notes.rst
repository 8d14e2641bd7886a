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

Span short on the drawn core
   On the extracted core the rings with the level shifter loads ran 97.6 MHz at 73 uA (tuning bench, tt), and the span fell to 70.3 MHz at tt and to about 67 MHz at ss_cold and ff_hot (predicted from a DC sweep of the converter mapped through each corner's frequency-against-current table). The hot, fast rings give only about 83 MHz at 70 uA. The mirror outputs were widened to a ratio of 0.59, Rs lengthened to about 2.8 kohm, vref raised to 0.367 vdda and the knee tail halved (commit dee5bda). Span is now 76.6 MHz at tt and 74.7 MHz at ss_cold (tuning bench, commit ea414db), and about 69.9 MHz at ff_hot, on its limit.

Raising vref alone
   Raising vref by 50 mV took 17 uA more injection current and bent the converter's curve from -3.1 % to -4.5 %, so it is paired with the smaller knee tail.

Low bottom current and noise
   At ff_hot and vin 0.7 V the input device runs at low current and becomes the largest noise source (20 uV, beside 19.6 uV from the diode and 18.6 uV from Rs). A mirror ratio of 0.64 with a longer Rs gave 40.6 uVrms there, so the ratio stays at 0.59 (38.6 uVrms, noise bench at ff_hot).

Bottom step short at ff_hot
   On the retuned converter the linearity row failed at ff_hot in CI (0.535 %, tuning bench, commit b2d7d7e), while tt gave 0.246 % and ss_cold 0.337 %. The error sat in one place, the step from 0.70 V to 0.75 V, which was 8.2 MHz against about 8.8 MHz for every other step. At 0.7 V the input device carries only about 28 uA and sits in weak to moderate inversion, so its 1/gm (about nVt/I, and nVt is 30 % larger at 125 C than at 25 C) is a large part of Rs there and the converter's slope sags at the bottom, where no ring curvature is left to cancel it. Moving the injection pfet to the input device's drain, which would keep the device's current up while the mirror current stays low, bent the curve the wrong way at tt in a DC sweep of the converter mapped through each corner's frequency-against-current table. Lowering vref from 0.367 to 0.358 vdda puts about 1.5 uA more into each ring at 0.7 V and raises the device's gm at the bottom, and the knee tail, 1.1 times wider, and the mirror ratio of 0.60 restore the top bend and the span at ff_hot. Tuning bench, run directly in ngspice on the signoff decks with the change: linearity 0.317 % at tt, 0.161 % at ss_cold and 0.238 % at ff_hot, span 77.2, 75.3 and 71.0 MHz, noise at ff_hot 38.1 uV (noise bench, signoff sim). The mend costs 20 uW at tt, where the converter bench now gives 1.864 mW with vin at 1.1 V (V-to-I with rings 0.670 mW, level shifters 0.133 mW, flip-flops with XOR 0.910 mW, clock buffer 0.151 mW; commit 52cda38) and a code error of 0.034 %.

Power, third attempt
   With the converter retuned on the extracted core the converter bench gives 1.844 mW at tt with vin at 1.1 V (V-to-I with rings 0.662 mW, level shifters 0.129 mW, flip-flops with XOR 0.902 mW, clock buffer 0.151 mW, clock latency 291 ps; commit dee5bda), against 1.847 mW before the retune. At 1.1 V the diode and the rings carry 144 uA each and the overhead is about 82 uA (injection 25, knee pair 17, ibias 10, clamp copy 9, replica 6, tail 6, floor 5, divider 3). The span at ff_hot and the noise at 0.7 V together fix the diode current, so f(1.1 V) stays near 98 MHz. The cuts left inside noise and span (a narrower knee pair, a 1/32 clamp copy, an eighth-scale replica, a smaller floor reference) add up to about 38 uW, which would leave about 1.81 mW. The row stays open after three recorded attempts.

Power, fourth attempt
   With the wire loads in (below, Level shifter and V-to-I converter without wire loads) the converter bench gave 1.885 mW at tt with vin at 1.1 V. The cuts listed in the third attempt were made in the V-to-I converter, each beside its device in the schematic (commit 8ae955e). The clamp copy is 1/64 of the diode with a 3.1 uA reference (12.5 uA before), so the clamp still starts at 200 uA of diode current. The replica is at eighth scale (one finger of the input device, 4.6 uA at tt against 8.7 uA), and the injection pfet and the knee tail's reference copy it at the same ratios. The floor reference is 2.5 uA, and the ladder is 900 um long instead of 600 um. At tt the supply current of the converter fell from 372.0 uA to 350.6 uA in a DC sweep. The cuts moved the curve's bottom and bend, which was restored with replica resistors of 22.5 um (about 8 Rs), vref at 0.364 vdda instead of 0.358 vdda, the knee reference at 0.605 vdda instead of 0.62 vdda, and the knee tail at 4.4 times its reference. The samplers' clock buffer is a clkbuf_2 instead of a clkbuf_4 (commit 2297026), 13 uW less at tt (converter bench at tt, commit 80b4c3d with the change), at a clock slew of 0.83 ns and a latency of 610 ps at ss_cold (0.42 ns and 403 ps with the clkbuf_4; sampler timing bench, ``make sampler-timing``). The logic's input delay carries the longer latency: the flow bench gives a setup slack of +0.045 ns, a hold slack of +0.146 ns and no violations with the regenerated sampler timing, against +0.044 ns and +0.127 ns before. In runs G and H (the clean-clone CI runs of commits 56f66b5 and 327a463) the converter bench gives 1.833 mW at tt with vin at 1.1 V (V-to-I with rings 0.631 mW, level shifters 0.155 mW, flip-flops with XOR 0.907 mW, clock buffer 0.140 mW), 52 uW less than with the wire loads alone. Every row met before stays met at the three corners. Linearity is 0.221, 0.325 and 0.340 % at tt, ss_cold and ff_hot (0.323, 0.159 and 0.238 % before), noise at ff_hot 38.55 uV (38.10 uV), span at ff_hot 71.13 MHz (71.12 MHz), and the SNDR is 48.89, 48.55 and 48.58 dB (46.55, 48.81 and 47.40 dB in run F). The SQNR gain, a property of the noise-free quantiser's line, moved with it to 4.22, 4.01 and 4.50 dB (5.74 dB at tt with the wire loads alone, signoff sim). Power at tt stays above the 1.8 mW row, which stays open after four recorded attempts. What is left of the overhead at tt is mostly the injection current (35.8 uA), which cannot shrink because at ss_cold vref lies only about 40 mV above the replica's gate-source voltage, and ibias (10.1 uA), the bias current that the specification takes from the bench.

Linearity at tt and 1.71 V after the fourth attempt
   The retuned converter keeps linearity within 0.34 % at the three corners, but at tt with vdd at 1.71 V it gives 0.82 % (0.30 % at 1.89 V; ``make datasheet-runs`` on commit 327a463), against 0.49 % and 0.38 % before the attempt, and 0.79 % at ss_cold with 1.89 V (0.60 % before). Both curvatures barely move with the supply there (V-to-I -2.89 % and -2.80 %, rings +3.02 % and +3.05 %), so the printed curvatures do not show where the residual comes from, and the cause was not isolated further. No row holds these supplies at tt, and the miss is listed with the crossings in signoff/pending. Not mended.

Knee tail reference at ff_hot
   Halving the tail's reference pfet against a tail diode of one 0.55 um finger dropped the knee tail from 35.6 uA to 25.8 uA at ff_hot (DC sweep of the converter), with about 0.48 % of linearity predicted there. The narrow diode sits at a higher gate voltage, which left the reference pfet too little drain headroom at 125 C, so the tail stopped following the replica. The diode is now one finger of 1 um, with the tail at 4.4 times it.

Smaller knee tail
   With the knee tail at 3.3 or 3.85 times its reference, the bend needed the knee reference at 0.59 to 0.60 vdda, which over-corrected ss_cold (0.8 % to 1.0 % predicted) or took the span at ff_hot below 71 MHz, because the knee reference follows vdda while the tail follows the replica. The tail stays at 4.4 times its reference with the knee reference at 0.605 vdda.

Eighth-scale replica and the bottom step
   The eighth-scale replica first gave about 1 uA less injection at tt, which raised the rings' bottom current and took linearity at tt from 0.32 % to a predicted 0.37 %. Replica resistors of 22.5 um and vref at 0.364 vdda restored the bottom, at 0.45 uV more noise at ff_hot.

SNDR at the high supply
   At 1.89 V the model bench's SNDR falls below 44 dB at three crossings of the supply and temperature: 42.05 dB at tt and -40 C, 42.52 dB at tt and 25 C and 41.00 dB at ff and -40 C with resistors and capacitors low, while ss at -40 C sits on the limit at 44.00 dB (``make crossings-supply``, ``doc/crossings_supply.md``, circuit of commit f02ce3c). The tuning curve bends inside the -6 dBFS tone's range at 1.89 V. At tt the curve rises by 9.84, 9.63, 9.45 and 9.46 MHz per 50 mV step from 0.80 V to 1.00 V, a slope that falls across the tone, where at 1.8 V the same steps (9.76, 9.58, 9.53 and 9.69 MHz) dip and recover symmetrically. The knee reference is 0.605 vdda and moves up by 54 mV at 1.89 V, so the correction arrives too late for the tone. vref, the replica current and with it the knee tail follow vdda too.

   The best knee voltage was found at each crossing by holding the knee pair's gate at a fixed voltage in a DC sweep of the converter, mapped through the frequency-against-current table of that crossing's tuning run, and running the model's tone record on the mapped curve with the other fitted parameters of tt (this estimate gave 42.65, 40.96 and 43.95 dB where the model bench gave 42.52, 41.00 and 44.00 dB). On a 20 mV grid the best knee falls on the same step for tt, ss and ff at each supply and temperature, or on the next one, so it does not depend on the process or the passives. It rises by about 0.2 V per volt of supply (1.06, 1.08 and 1.10 V at 1.71, 1.80 and 1.89 V, 25 C), against 0.605 V per volt for the tap, and at 1.89 V it rises with temperature (1.08 V at -40 C, 1.12 V at 125 C). A tap of vdda alone cannot follow it. At ff_hot the linearity row needs the knee at about 1.13 V or above, while the SNDR at 1.89 V and -40 C needs it at about 1.11 V or below.

   Three changes were tried, each predicted at every crossing from the DC sweep and then run on transistors at the crossings named (``signoff sim`` of the model and tuning benches on copies of commit aa05847 that carry the changed converter netlist).

   * First attempt: a second divider at vref's ratio with a copy of the floor reference (2.65 uA) fed into its tap, so that the knee sits a fixed I R above vref. The 0.43 V between vref and the knee then follows the resistors' +/-14 %, and the best knee does not. Model bench: 36.25 dB at ff, 1.89 V, -40 C, and 45.85 dB at tt (48.89 dB now).
   * Second attempt: the knee tap at 0.595 vdda instead of 0.605 vdda (ladder of 364.5, 208 and 327.5 um). Model bench: 44.80 dB at ff, 1.89 V, -40 C, but the tuning bench gives 0.509 % linearity at ff_hot against 0.5 %, and the prediction at tt, 1.89 V, -40 C is 43.6 dB. A tap of 0.59 vdda also misses at 1.71 V and -40 C (43.2 dB predicted at ff).
   * Third attempt: the knee tail's reference from the floor reference instead of the replica, so that the correction's strength does not follow vdda. Model bench: 35.69 dB at ss_cold and 39.66 dB at tt with 1.89 V, and the span at ff_hot falls to 69.7 MHz (predicted).

   A divider whose top is held at 1.8 V by an ideal source, a stand-in for a reference that does not follow vdda and not a circuit of the IP, with the knee tap at 1.075 V, gives 48.56 dB at ff and 48.79 dB at tt, both at 1.89 V and -40 C, on the model bench, and at least 45.6 dB at every crossing in the prediction, but 0.528 % linearity at ss_cold on the tuning bench, so even then the knee tail needs retuning. The mend therefore needs a voltage reference that does not follow vdda for vref and the knee, which the IP's ports do not offer (a bias current is its only reference), or a bandgap inside the converter. None of the attempts is kept. The circuit is that of commit f02ce3c, and the miss is listed in signoff/pending after three recorded attempts.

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

Core layout
-----------

Heavy first wiring
   The first drawn core (commit 5ceb3ed) carried 11.0 fF to 12.3 fF of extracted wiring on every master node (``signoff extract signoff/core.toml core``), and its rings ran at 84.2 MHz against 124.8 MHz for the schematic core, 0.674 of it (``signoff sim signoff/core.toml core_edges --corner tt``, vin 1.1 V). Every metal 3 track was drawn as long as the longest link (18.6 um) so that all nodes carried equal metal, the x and y tracks of one node ran side by side at 1.45 um over their whole length (2.4 fF between complements), every riser climbed the full row, and the cross-coupled bars stood 0.18 um apart. The tracks are now only as long as their links and lie on rows where neighbours are close in phase, the inputs enter at a second gate contact on the channel side, drains and gates are joined on local interconnect, and the string heads keep a single contact. At commit eeeaf7d the nodes carry 6.6 fF to 8.6 fF (master) and 7.2 fF to 9.3 fF (slave), 0.9 fF to 1.5 fF of it between complements, and the rings run at 97.7 MHz, 0.783 of the schematic, in the same bench. Much of what remains is set by the kit's devices: the two string heads of every node extract to 0.49 fF each, and the stage's own contacts and joins to about 3.3 fF (Core layout, Node capacitance).

Benches
-------

Transient step cap
   The tuning bench first took 17.5 minutes of CPU at tt, because a 20 ps print step also caps ngspice's time step and every clocked flip-flop then costs a solve each 20 ps. A 100 ps step moved the measured frequencies by 0.01 % and cut the run to about 4 minutes.

Subcircuit current probes
   ngspice's ``.probe`` ignores an instance inside a subcircuit, so the benches that measure the ring current instantiate the converter at the top level. The probe reads the current into the converter's output port, which is the negative of the ring current.

XSPICE time-step tolerance
   The converter bench had not finished after 30 minutes at ff_hot, so the sign-off run failed on the function rows there. ngspice lowers trtol from 7 to 1 as soon as a circuit holds XSPICE devices (here the bridges and d_cosim), which multiplies the time points of the whole transistor circuit. The bench sets xtrtol back to 7. The first 200 ns at ff_hot then ran 1.6 times faster, and the ring crossings moved by less than 0.1 %. KLU, gear integration and reltol = 2e-3 gained little or nothing and were not kept.

Mismatch sample time
   Each mismatch sample took about 4.6 minutes of CPU with a 20 ps step cap, so the 30 samples at tt cost 145 CPU-minutes. A 50 ps cap halves a sample and moved sample 1's edge error by 0.007 % of the edge spacing. The edges bench keeps its 10 ps cap, because at 50 ps the sampled edge figure at tt moved from -1.9 % to +2.9 % while the ring figure moved by 0.06 %.

Benches longer than their figures need
   The benches held levels and ran after enable far longer than their figures needed (the tuning bench held 0.7 V for 420 ns, the startup bench ran 1 us after enable). Each bench now caps the step only inside its measuring windows, settles only as long as measured, and drives its clock with rounded edges, which set no breakpoints. The figures at tt on the schematic core, before (the run of commit f241dbb) and after (``signoff sim ... --corner tt --schematic`` on commit b846c81), moved by far less than a tenth of their limits:

   ==========================  ========  =======
   Figure at tt                Before    After
   ==========================  ========  =======
   tuning.span_mhz             88.7      88.65
   tuning.fmax_mhz             124.6     124.58
   tuning.linearity_pct        0.326     0.331
   tuning.min_pulse_ns         3.96      3.99
   edges.error_pct             0.42      0.42
   noise.vin_uvrms             34.4      34.43
   startup.settle_ns           50.2      50.2
   overrange.fmax_mhz          153.3     153.37
   converter.code_error_pct    0.018     0.015
   ==========================  ========  =======

   The rings of the drawn core run slower, so the tuning and edges windows were lengthened again afterwards (commit 6f3569e): every tuning window holds three periods of the slowest ring in CI (13.1 MHz at 0.7 V at ss, -40 C, 1.89 V), and every edges window four periods of a ring 20 % slower than at tt.

Flip-flops and solver in the ring benches
   A clean-clone CI run of commit 0d24bec did not finish within its 120 minutes. Every ring bench carried the 28 clocked first flip-flops behind the level shifters, and they took about 70 % of a run: one mismatch sample's first 115 ns took 70 s of CPU with them, 21 s with each flip-flop replaced by its data pin, and 3 s without the shifters either (ngspice's own resource counts, KLU). The edges bench took 45 minutes at tt. The ring benches (tuning, edges, startup, mismatch, overrange, noise and the core's edge bench) now load each shifter with the flip-flop's data pin, 1.7 fF from the kit's Liberty, plus its 1 fF of wire; the clocked flip-flops stay in the converter bench and in the model bench's capture run. The transient decks also use KLU, about 1.4 times faster here than ngspice's default solver; the noise deck keeps the default, since KLU breaks .noise. The converter bench, which keeps its flip-flops and changed only in its solver, took 1486 s at tt instead of 2545 s, unlike the earlier trial of KLU on that bench (XSPICE time-step tolerance, above).

   Three windows then had to move, since the coarse steps before them left traces that the flip-flops' load had hidden. The startup bench's coarse step after 320 ns moved single periods by up to 0.5 % and failed its own check (oscillating = 0 at tt); it now caps the step at 200 ps throughout and ends 600 ns after enable. In the tuning bench one shifter gave a 2.9 ns glitch 7 ns into the first window, after start-up under coarse steps; the 100 ps cap now starts 40 ns before that window, and the glitch is gone (min_pulse 4.90 ns). In the edges bench the first sampled edge of the 0.7 V window read -9.3 % of the spacing; that window now opens at 140 ns, 50 ns into the fine step. The mismatch window is 25 ns (three periods at 125 MHz) instead of 50 ns.

   Figures at tt, ``signoff sim signoff/haviq.toml BENCH --corner tt`` (mismatch with ``--samples 0``, the nominal sample), before on commit 0d24bec and after on the commit that carries this note; run times are wall times with seven to eleven ngspice runs sharing the eight cores:

   ==========================  ========  =======  ===========  ==========
   Figure at tt                Before    After    Time before  Time after
   ==========================  ========  =======  ===========  ==========
   tuning.span_mhz             77.247    77.242   1180 s       437 s
   tuning.fmax_mhz             101.33    101.32
   tuning.linearity_pct        0.3173    0.3174
   tuning.min_pulse_ns         4.894     4.901
   min_pulse at 1.89 V         5.133     5.135
   edges.error_pct             1.0553    1.0547   2689 s       924 s
   edges.sampled_error_pct     3.43      2.84
   noise.vin_uvrms             34.031    34.031   249 s        108 s
   startup.settle_ns           73.49     74.01    517 s        116 s
   overrange.fmax_mhz          137.52    137.50   338 s        106 s
   mismatch.error_pct          0.147     0.126    254 s        61 s
   converter.code_error_pct    0.017     0.037    2545 s       1486 s
   converter.power_mw          1.8635    1.8633
   ==========================  ========  =======  ===========  ==========

   The tuning times hold two runs (tt, and tt at 1.89 V for the row at ss_cold). Every figure moved by far less than a tenth of its limit. The sampled edge figure, which no row holds, moved by 0.6 % of the spacing with the load; the model's edge errors come from the tuning sweep and so carry the data-pin load too.

Model bench held by its converter run
   In run C (commit 722de37) every model bench run lasted as long as its whole-converter run, about 20 minutes even with the cores free (1229 s at ff_hot under the fault half_slave_mirror, the last run of the faults), since the three DC levels ran one after another over 973 ns. The bench ran nine times in CI (three corners, then three more under each of the two model faults), and those runs set the faults' 42 minutes. The model bench now cuts the converter deck to one level a run (scripts/model_fit.tcl, fit::level_deck): vin holds its level from the start, the run ends at 401 ns, the 100 ps cap holds from 145 ns (110 ns since, below), and the three runs go side by side with the tuning, noise and capture runs. Each level now counts from 150 ns, as the first level always did, instead of 35 ns after a step. At tt (signoff sim, model bench) the transistors' mean counts came out 1.6834, 4.4000 and 7.0900 as before, and the agreement 0.071 % as before; the bench took 11.2 minutes (converter runs 588 to 674 s) with the crossings' runs sharing the cores, against about 21 minutes before. The three runs simulate 1203 ns against 973 ns, about 1.2 times the CPU of the one run. In run D (commit 53da8e1) the faults took 26 minutes instead of 42, and CI 70 minutes instead of 78; the benches took 41 minutes instead of 34, since they are bound by the eight cores and the split adds CPU.

Converter bench split by level
   In run D (commit 53da8e1) the converter bench's one 973 ns run started 10 minutes into the benches and ended 8 minutes after every other bench, with five of the eight cores idle for those minutes. It now runs the three one-level decks that the model bench uses, side by side (benches/converter_levels.tcl, scripts/runs.tcl), and benches/converter.tcl takes their three data files in place of one. At tt, with the model bench beside it, it took 7.1 minutes and 19.3 CPU-minutes against 17 minutes and 16.8 CPU-minutes for the one run alone; power came out 1.86338 mW against 1.86332 mW and the code error 0.0370 % against 0.0365 %. In run E (commit 6815029) the benches took 39 minutes instead of 41 and CI 69 minutes instead of 70, since the benches are bound by the cores and the split adds about 15 % to the converter bench's CPU. Run F (commit efc5feb), with the same benches, took 62 minutes (benches 33, faults 25), every bench about 15 % faster than in run E, the unchanged ones too, so the machine's own speed moves CI by several minutes.

Cost of the whole converter
   A 401 ns run of one level at tt takes 391 s of CPU alone: 6385 accepted time points, 36804 Newton iterations, about 10.6 ms each, with 89 % of the CPU in ngspice's own device code (perf, on a copy of the deck). On copies of the 0.9 V deck run side by side, reltol = 2e-3 took 383 s, abstol = 1e-10 with vntol = 1e-5 took 401 s, both together 385 s, the step cap left off 417 s, and gear integration had not finished after 450 s of CPU and was stopped. None was kept. The 36 such runs of CI (the converter and model benches at three corners, and the model bench again under each model fault at three corners) hold nearly half of its CPU, which keeps CI over its 45-minute aim.

Coarse steps between windows
   In the crossings run of commit 9286cca the tuning bench gave min_pulse 3.218 ns at ff_hot_reshigh, against 6.297 ns in the previous crossings run. All 766 pulses of the run lay within 0.2 % of half a period but one: at vin = 0.85 V, level shifter output 7 went low 8 ns late and high again 3.2 ns later, at 766 ns, 11 ns after the 100 ps cap had resumed at the end of the 30 ns of uncapped steps that followed the level's step. With the cap held throughout, the same crossing gave 6.301 ns, the same span and linearity, and no such pulse (signoff sim of a copy of the deck at ff_hot_reshigh), so the coarse steps had left the shifter a glitch that lasted into the window. The tuning bench now holds the cap from 100 ns to the end, and the model bench's converter runs from 110 ns, 40 ns before their count. At tt the tuning bench then gave span 77.241 MHz, linearity 0.3182 % and min_pulse 4.901 ns, against 77.242 MHz, 0.3174 % and 4.901 ns before (signoff sim, tt, commit 82aa344), in 338 s a run with about ten other runs sharing the cores. The crossings rerun on that commit gave 6.301 ns at ff_hot_reshigh and moved no other figure by more than 0.01 in its unit (doc/crossings.md). The converter bench keeps its 30 ns uncapped stretches after its two level steps, 6 ns before the windows; at the CI corners its counts agree with 28 f Ts within 0.04 % of 14 counts.

Unresolved flip-flop in the late-toggle run
   The late-toggle run at ss_cold with the clkbuf_2, at reltol 1e-7, gave a rising-data width of 0 ps. The bisected capture boundary had landed on a data edge whose first flip-flop had not resolved 1 ns after the deadline, so the toggle at the deadline agreed with that unresolved level and read as right on both sides of the boundary. A first flip-flop still between 20 % and 80 % of the supply at that time now counts as wrong (``fit::late_deck``, commit 49f31df), which gave 0.100 ps for that width.

Level shifter and samplers
--------------------------

Plain cross-coupled shifter
   A plain shifter (lvt inputs, cross-coupled pull-ups) lost to its own pull-ups at low ring supply: it needed 0.82 V at ss, -40 C, 1.89 V, where the rings can sit near 0.6 V, and its rise and fall delays differed by 70 to 110 ps. The shifter now cuts each pull-up off once a node has risen, so the input nfets never fight it.

Output taken from one core node
   Buffering the output from one node made the rising edge wait for the opposite pull-up, a 100 to 300 ps rise/fall difference that moved with the ring supply. The output gate out = !(bb (a + m)) falls as b falls and rises as a falls, so both output edges follow a falling node. The fall path has one gate more, and a 1.5 um nfet in it matches rise and fall within 35 ps at every corner (edges bench).

Cut timing
   A cut driven by the node's own delayed inverter re-enabled the pull-up while the far node was still low, and the node parked at 0.9 V and oscillated. A cut at the first detection of the rising node left that node near 1.1 V, where a standard-threshold cross pfet stayed on against the input nfet. The cuts were then driven from the output latch, one gate after it completed, with hvt cross pfets.

Cut from the output at slow ring edges
   With the cut driven from the output, the shifter switched three times per ring edge at ff_hot with vin at 0.7 V, and the sampled edge figure of the edges bench read 36 % while the ring stood at 0.6 %. The ring supply there is 0.67 V and the inputs cross at 0.47 V, where both lvt input nfets still conduct about 20 uA. Once the output had cut the risen node's pull-up, that node's own input pulled it back down, which re-enabled the other pull-up and flipped the output back, two or three times 0.3 to 0.5 ns apart. Recorded ring waveforms played into one shifter through ideal sources gave the same three crossings, so kickback onto the ring was not the cause. The cuts are now set by a NOR latch that moves only once a node has fully risen, the pull-ups are weak hvt devices (W = 0.42 um, L = 0.5 um) that let a node rise only once its own input has nearly turned off, and the output gate is out = !(bb (a + m)). The shifter now switches once per edge at tt, ss_cold, ff_hot and ss, -40 C, 1.89 V, at 0.7, 0.9 and 1.1 V (edges bench), and the 14 shifters take 0.146 mW at tt and 1.1 V instead of 0.181 mW (recorded tt ring waveforms played into the shifters). The edges bench now fails when a shifter switches more often than its ring stage crosses, and the tuning bench's shortest output pulse is a row at every corner.

Converter bench stopped at the slow, cold, high-supply crossing
   With the earlier shifter the converter bench stopped at its first time step at ss, -40 C, 1.89 V, res high, with ngspice reporting too many alternations between the analog and event-driven solutions at the logic bridges. Hysteresis on the bridge thresholds and a higher alternation limit did not help. With the redrawn shifter the bench runs there and counts within 0.037 % of 14 codes (``signoff sim`` with ``--at vdd=1.89``). The cause was not isolated further.

Keepers
   Diode and half-latch keepers stalled the input nfets at low ring supply, with nodes stuck at 0.8 V to 1.0 V at tt and 0.5 V of swing. Without keepers a high node drooped to 1.24 V at ff_hot with the ring stopped and drew 10 uA. The keeper is an off lvt pfet (W = 2 um) used as a leakage source through minimum hvt switches, which restores a drooping high node to 1.7 V to 1.8 V at ff_hot and is negligible when cold.

Current-mirror shifter
   A current-mirror shifter took less power, but its rise/fall difference moved by over 100 ps with the ring supply and its output floated below the rail. It was dropped, with the pulse-assisted pull-up tried on it, which fired on slow falling edges.

Split input fingers
   Two-finger input nfets moved the rise/fall difference at ff_hot and 0.45 V from -14 ps to -371 ps through the narrow-finger threshold shift. The inputs stay one finger.

Clock tree
   A clkbuf_16 into four clkbuf_4 gave 6 ps of skew between branches of four and three samplers and took 40 % more power than one clkbuf_16 driving all 28 flip-flops on one net, which is used.

Power over the limit
   The whole converter took 1.98 mW at tt with vin at 1.1 V (the worst level), against the 1.8 mW row: 0.67 mW from vdda (the V-to-I converter about 0.39 mW with its replica, injection and knee tail, the rings 0.26 mW) and 1.31 mW from vddd. This was the first recorded attempt on the power row. The second attempt redrew the level shifter, whose 14 copies then took 0.146 mW instead of 0.181 mW with recorded tt ring waveforms played into them, but the converter bench at tt still gives 1.99 mW (vdda 0.67 mW, vddd 1.32 mW), because the rings run 0.7 % faster on the lighter load and the flip-flops, gates and clock buffer dominate vddd. The clock buffer alone offers 46 uW: a clkbuf_4 in place of the clkbuf_16 takes 296 uW against 342 uW with the 28 flip-flops clocked and their data still, at 214 ps instead of 122 ps of latency (one clock tree deck at tt). The row stays open.

Level shifter and V-to-I converter without wire loads
   Both cells were simulated from bare schematics, and the level shifter held no capacitor at all, although its internal nodes are held by weak hvt pull-ups (W = 0.42 um) and one node floats until the next edge. Every internal net of both cells now carries its estimated wire at 0.1 fF per um, with the length written beside each capacitor in the schematic: 14 nets and 6.1 fF in a shifter (a and b 12 um each, m and mb 8 um, bb 6 um, the rest 1 to 4 um), 24 nets and 56 fF in the converter (mgate 80 um, both filter gates 100 um, the rest 3 to 40 um). The ring pins, the ring supplies and the shifter outputs already carried their wires (spice/ring_wires.spice, spice/sampler.spice). Figures before (commit 375fac6) and after (commit 80b4c3d), each from ``signoff run signoff/haviq.toml --only spec`` in a worktree of its own with the model, logic and flow benches left out of the configuration:

   ==================================  =======================  =======================
   Figure (tt, ss_cold, ff_hot)        Before                   After
   ==================================  =======================  =======================
   min_pulse at ss_cold and 1.89 V     5.537 ns                 5.568 ns
   edges.sampled_error_pct             2.845, 5.521, 1.208 %    1.273, 2.315, 1.563 %
   edges.error_pct                     1.055, 1.156, 0.878 %    1.053, 1.153, 0.882 %
   tuning.min_pulse_ns                 4.901, 5.087, 5.294      4.912, 5.117, 5.286
   tuning.span_mhz                     77.24, 75.30, 71.04      77.28, 75.33, 71.12
   tuning.linearity_pct                0.318, 0.162, 0.236      0.323, 0.159, 0.238
   noise.vin_uvrms                     34.03, 33.05, 38.10      34.03, 33.05, 38.10
   overrange.fmax_mhz                  137.50, 120.47, 122.67   137.58, 120.51, 122.78
   startup.settle_ns                   74.0, 80.5, 58.5         74.1, 80.5, 58.3
   mismatch sigma (tt, 30 samples)     0.4446 %                 0.4440 %
   converter.code_error_pct            0.037, 0.053, 0.013 %    0.038, 0.057, 0.014 %
   converter.power_mw                  1.8634, 1.5530, 2.2878   1.8853, 1.5724, 2.3165
   level shifters at 1.1 V             0.133, 0.110, 0.185 mW   0.155, 0.129, 0.214 mW
   ==================================  =======================  =======================

   The sampled edge figure, which no row holds, moved most: the worst slave edge at the shifter outputs went from 5.52 % to 2.31 % of the spacing at ss_cold. One percent of the spacing is 3.7 ps there at 1.1 V, so a change of about 12 ps in the shifters' rise/fall difference accounts for it; the cause inside the cell was not isolated further. The shifters take 22 uW more at tt with vin at 1.1 V, in line with 6.1 fF switched once a ring period at 101 MHz (at most 28 uW for 14 shifters), so power at tt went from 1.863 mW to 1.885 mW. Everything else moved by far less than a tenth of its limit. The converter's wires load gates of 30 to 300 um2 and filter nodes of picofarads, so they moved nothing that a row holds.

Mismatch bench off 125 MHz after the retune
   The mismatch bench holds vin at a fixed level set for 125 MHz at tt, and the power retune moved the curve under it: the nominal sample ran 123.93 MHz at 1.24 V in run G (row mismatch_frequency, 125 MHz +/- 2 %, which held, with 1.1 % of margin left). The level is now 1.25 V, which gives 125.12 MHz (``signoff sim signoff/haviq.toml mismatch --corner tt --samples 0``; 124.53 MHz at 1.245 V).

Late toggles at ss_cold
   One clkbuf_2 drove all 28 flip-flops and about 45 fF of wire. At ss_cold its edge took 0.83 ns from 20 % to 80 % (``make sampler-timing``, commit 2297026) and peaked at 1.548 V of 1.71 V within the high phase (late_clock record of the run below). A data edge that lands just before a first flip-flop's capture boundary leaves it resolving slowly, and the logic takes a toggle until 2551.6 ps after the clock pin edge: the toggle input delay of 1860.6 ps plus the toggle inputs' own setup slack of 0.691 ns at the slow Liberty (``make toggle-deadline``, commit 17deba5). A toggle that settles later is a count lost, a white error that the decimator does not shape. No bench saw it: the sampler-timing bench times data edges far from the clock, the converter bench reads the toggles at the clk pin edge through an ideal bridge, and the model's capture offsets carry no resolution time.

   The model bench now runs the late-toggle pair (benches.rst, Model bench) and the model drops or adds the toggles that it finds. On the circuit of commit 7da42d7, with the late-toggle run of commit 49f31df, the toggle was wrong at the deadline for data edges within 0.085 ps (rising data) and 1.479 ps (falling data) before the boundary and 0.0007 ps and 0.009 ps after it, 314.7 ppm of all edges, and the model's SNDR at ss_cold fell from 48.55 dB (run H) to 43.81 dB (``signoff sim signoff/haviq.toml model --corner ss_cold``).

   Fix: a clkbuf_8 drives the flip-flops. At ss_cold its edge takes 0.20 ns and its latency is 270.3 ps, so the toggle input delay falls to 1320.0 ps and the first flip-flop's clock-to-output to 576.6 ps (``make sampler-timing``, commit ed9ad4f). The routed logic then takes a toggle until 2556.2 ps (commit 02c3b1f), which leaves 1236 ps beyond the nominal toggle against 691 ps. In run I (commit 49f31df) the late-toggle run gives 0, 41.2 and 0 ppm and the model's SNDR 48.89, 48.26 and 48.58 dB at tt, ss_cold and ff_hot. With vin at 1.1 V at tt the clock buffer takes 0.170 mW against 0.140 mW and the flip-flops with XOR gates 0.927 mW against 0.907 mW, so the power row, already missed, reads 1.882 mW against 1.833 mW (2.7 % more); at ff_hot the total fell from 2.301 mW to 2.244 mW.

   The falling-data width is set by the XOR's slow response to a first flip-flop output that leaves its metastable level slowly, so a larger buffer gains less: in the same late-toggle decks run by hand at ss_cold, a clkbuf_4 (latency 402.9 ps, deadline 2554.1 ps from a flow run with its input delay) left about 95 ppm, and a clkbuf_16 (deadline taken as the clkbuf_8's) about 30 ppm. The clkbuf_8 is the smallest buffer under the 50 ppm row.

Logic
-----

Adders too slow at the slow corner
   Through the stock flow on sky130hd at a 2.5 ns clock, with the slow Liberty at 100 C and 1.60 V and a 5 % derate, the first decimator missed setup by 4.26 ns (flow bench, commit 0d8192d). The second 10-bit integrator came out of synthesis as a ripple carry chain of seven maj3 cells, 7.09 ns against 2.83 ns required, and the popcount sat straight behind the toggle inputs, which arrive 1.53 ns after the clock pin at ss_cold (the samplers' clock buffer, clock-to-output and XOR). The toggles are now registered with nothing in front of the flip-flops, the popcount has three register stages behind them, and both integrators and both combs work one bit at a time, each bit with its own registered carry or borrow, so that bit k runs k clocks behind bit 0. Two-bit chunks with a binary phase counter still missed by 0.51 ns, so the phase is a one-hot ring of eight flip-flops that drive the enables directly. The words are the same sinc-squared words, 13 clocks later, and count comes 4 clocks after the toggles instead of 2. The flow bench gives a setup slack of +0.044 ns, a hold slack of +0.127 ns, no violations and 6997 um2 (``signoff sim signoff/haviq.toml flow``, on the logic of commit 98a09dd, alike with two and with eight threads). With the flow's default adder map and ABC pass the same RTL missed by 0.70 ns, because the popcount's small adders became chains of full-adder cells, so the flow keeps Yosys's own mapping without ABC.

Model
-----

SNDR set by the curve
   At tt the model gives 46.4 dB SNDR with the fitted curve, 54.3 dB with the curve replaced by its least-squares line, and 46.4 dB with either the front-end noise or the edge delays switched off (model bench, tt, on the fits of one run). The 0.3 % residual of the tuning curve is therefore the largest error term, as the plan's budget (52 dB for 0.3 %) underestimated: the residual is not a clean second harmonic, and its higher harmonics of a 1 MHz tone stay inside the 5 MHz band.

SQNR gain below its limit at ss_cold
   The model gave an SQNR gain of 4.62 dB at ss_cold against 4.5 dB and 6.61 dB at tt (commit 9631bbe), and this was put down to the flip-flops' capture offsets, which differ by 90 ps between rising and falling data at ss_cold. After the ring benches lost their clocked flip-flops (above), the model bench at ss_cold gave 4.19 dB (ff_hot 5.46 dB), with edge delays that moved by a few picoseconds. The same fitted parameters were then run in Icarus with the tone at eight bins (37 to 67) of the same record length: the gain ran from 3.86 to 5.04 dB, and from 2.66 to 4.68 dB on the parameters of commit 9631bbe. With every edge delay and capture offset set to zero it still ran from 3.9 to 5.4 dB at ss_cold and from 3.0 to 6.6 dB at ff_hot. So neither the shifters nor the flip-flops set the figure: with noise and nonlinearity off, one coherent record's quantisation error is tonal, and the gain moves by about 1 dB from one tone frequency to the next. Over these records, at tt (4.16 to 5.70 dB over the same eight bins, run B's parameters) and under both model faults, the SQNR with both rings stayed between 51.0 and 54.7 dB in every run above, while the master alone ran from 41.6 dB to 49.9 dB; the figure follows the tones of the master-alone record more than the slave's edges. The row stands unmet at ss_cold (first recorded attempt, signoff/pending); a figure averaged over several records is the next step, and the limit is not eased.

SQNR gain over nine tones (second attempt)
   The model bench now takes the SQNR gain over nine coherent tones from 0.81 to 1.20 MHz (bins 33 to 49 of the 16384-count record), each pair of records on one tone, as the mean noise of the master alone over the mean noise of both rings (sndr::mean_gain); the SNDR row keeps its one tone at bin 41. Run on the fitted parameters of run C (commit 722de37) in Icarus, this gives 5.19 dB at tt, 4.08 dB at ss_cold and 5.27 dB at ff_hot, and the model bench itself gave 5.19 dB at tt (signoff sim, model bench, tt). The miss at ss_cold is therefore not one record's chance: averaged over nine tones it is 0.1 dB lower than on bin 41 alone. In run D, the CI run of commit 53da8e1, the model bench gave 5.08 dB at tt, 4.43 dB at ss_cold and 5.28 dB at ff_hot: with the tuning sweep's step cap now held throughout (coarse steps between windows, below), the fitted curve at ss_cold moved by under 0.01 % and the edge delays by at most 1.7 ps, and the gain by 0.35 dB, so even picosecond changes move this noise-free figure by a third of a decibel. Second recorded attempt; the row stays open in signoff/pending and the limit is not eased.

What the centre frequency does to the SQNR gain
   With noise and nonlinearity off the model runs on the least-squares line of the curve, so the gain depends on that line alone. ``make gain-shift`` (scripts/gain_shift.tcl, plot doc/gain_shift.png) moves each corner's fitted line of run C by -12 to +12 MHz in 1 MHz steps and takes the nine-tone gain at each shift: at every corner it swings between about 3.3 and 8.9 dB, with a mean of about 5.5 dB, and about four shifts in five reach 4.5 dB. The unshifted ss_cold line sits in a low stretch from about -6 to +2 MHz; every shift from +3 to +12 MHz gives at least 5.2 dB at all three corners. This is the quantiser, not the circuit: with no noise, a first-order quantiser's error holds tones whose in-band power depends on where the tone's swing lies in counts, and the doubled count moves those tones as much as it shrinks them, so the plan's 6 dB (the gain of a busy, white quantisation error) holds only on average. Scaling the ss_cold line with ideal edges (every delay and capture offset zero) from 0.85 to 1.25 times gave the same picture, 2.8 to 7.3 dB. Raising every curve by 3 MHz or more would meet the row, but costs at least 28 uW at the power row's 9.4 uW per MHz (1.863 mW at tt against 1.8 mW), and the extra floor or V-to-I current adds noise at ff_hot, where the noise is 38.1 uV against 40 uV; it was not made.

SQNR gain, third attempt: the curves raised
   To move every curve into that window, the floor copies Mfm and Mfs were widened from 2 to 6 um (6 uA into each ring instead of 2 uA). The tuning bench gave curves 4.4 to 5.3 MHz higher (f(0.9 V) 67.85, 64.48 and 63.00 MHz at tt, ss_cold and ff_hot) with linearity 0.288, 0.179 and 0.234 %, and the model's nine-tone gain on those curves, with run C's other parameters, came to 9.07, 5.72 and 5.68 dB. But the rings compress at the higher currents, so the span fell to 74.31, 72.79 and 68.57 MHz, below 70 MHz at ff_hot, and the floor copies' own noise took the noise at ff_hot to 40.43 uV against 40 uV (tuning and noise benches, signoff sim at the three corners, commit 4a00252 with the change in the working copy). Lowering vref by 41 mV instead (ladder resistors of 171 and 201 um in place of 157 and 215 um, the knee tap unchanged) raised the curves by 3.6 to 5.0 MHz but took the converter's curvature from -3.0 % to -2.3 %, out of step with the rings', so linearity went to 0.93 % at tt and 1.62 % at ss_cold, and the span at ff_hot to 69.36 MHz (tuning bench at the three corners). Both changes were undone; the converter bench was not run on either, and at 9.4 uW per MHz each would have added about 45 uW at tt. Any shift large enough for the gain takes the span at ff_hot (71.04 MHz, 1.5 % above its limit) and the noise at ff_hot (38.1 uV) past their limits before the power row is counted, so the row stays unmet after three recorded attempts, with 4.08 dB at ss_cold over nine tones as its figure.

Model fault not seen by the SQNR gain
   The planted fault tests/faults/half_slave_mirror.patch (the slave ring's mirror output at half width) had moved the SQNR gain to 3.62 dB at tt in a hand run (commit cc61e46). In run B, the CI run of commit c914d9d, the same fault gave 5.93 dB at tt, 6.40 dB at ss_cold and 7.12 dB at ff_hot, above the fault-free 5.06, 4.19 and 5.46 dB, so spec:sqnr_gain did not catch it. The injected phases pull the starved slave ring along, and the fault mainly lowers the rings' frequencies (mean count at 1.1 V 5.79 against 7.10 at tt); with the record-to-record spread of the SQNR gain (above) that change moves the figure either way. The fault stays in as a listed miss (signoff/pending). A second model fault, tests/faults/knee_input_on_reference.patch (the knee pair's input gate labelled with its reference net), takes the correction out of the tuning curve (linearity 1.96 % at tt in the model bench's sweep) and is aimed at spec:sndr, which the curve sets: on a patched copy of commit c914d9d the model bench at tt gave 35.28 dB SNDR against 44 dB, and in run C (commit 722de37) the fault was caught at 35.28, 37.04 and 36.53 dB at tt, ss_cold and ff_hot.

Supply sensitivity
   vref is a tap of a divider on vdda, while vin is not, so the count follows the supply. At tt the ring runs 66.9 MHz at vin = 0.9 V with vdd at 1.71 V and 58.7 MHz at 1.89 V (tuning runs of the datasheet's configuration, commit 52cda38 circuit), about -46 MHz/V or 59 % of the 76.7 MHz span per volt. The specification sets no supply rejection, and a reference from a bandgap would remove most of it.
