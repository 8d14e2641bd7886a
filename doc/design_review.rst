Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the plan and by working concrete cases through it at the worst corner. A second reading of the plan found four more cases. Each finding below gives the failing case, its severity, the fix that the design carries, and the bench, row or test that covers it. Where a part is not built yet, the finding is open and its key stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise budget omitted the mirror's noise gain. At ff_hot with Rs near 4.4 kohm each mirror device adds 2 gamma (vin - Vref)/Vov of the resistor's noise, and the total reached 45 to 53 uVrms against 40.
     - high
     - Rs about 3.2 kohm and a pfet_01v8_lvt mirror at 0.55 to 0.6 V of overdrive, budgeted device by device.
     - ``noise`` row at every corner. The ss, 125 C, res-high crossing is run outside CI (open, see ``signoff/pending``).
   * - 2
     - Sampler and clock power were under-budgeted. The kit's Liberty gives 40.5 fJ of clock energy per dfxtp_1 cycle, so 28 flip-flops take 0.45 mW before any data moves, and the total reached about 2.0 mW at 1.1 V.
     - high
     - Mirror outputs at ratio 0.5 so that each ring takes about 78 uA at 1.1 V, level shifters without static current, samplers budgeted from Liberty.
     - ``power`` row at tt, worst of the three converter levels, with ``power_mean_mw`` printed beside it.
   * - 3
     - Enable restarted the replica filter. With en gating the whole V-to-I converter, the rings ran uncancelled for 25 to 80 us after each enable, above 200 MHz at ff_hot.
     - high
     - The reference, the replica, its filter and the floor copies stay biased whenever vdda is present. en switches only the input branch and the mirror outputs.
     - ``startup`` row (frequency settled within 0.5 %), ``converter`` bench after enable.
   * - 4
     - The start hold acted on an unpowered ring, so the rings started from the symmetric point and simulator round-off chose the slave's lock.
     - medium
     - A floor current of about 2 uA per ring from ibias, which en does not switch, keeps the held ring powered. Master and slave are held alike on stage 0.
     - ``startup`` row at every corner with vin at 0.7 V.
   * - 5
     - An over-range input folded the count. Above 200 MHz the XOR count reads 220 MHz as 180 MHz, which reverses the sign of a buck loop's error.
     - medium
     - A clamp from ibias on the mirror current keeps every ring below 195 MHz for vin up to vdda.
     - ``overrange`` row of the project's own (``overrange.fmax_mhz`` at most 195 MHz) at every corner, vin at 1.3 V and at vdda.
   * - 6
     - The edge rows measured ring crossings while the flip-flops decide later. A rise/fall delay difference d in the level shifter and flip-flop moves each slave edge by d/2 with alternating sign.
     - medium
     - Edge rows stay at the ring crossings. The edges bench also prints ``sampled_error_pct`` at the level shifter outputs, and the model takes 28 edge errors plus the flip-flop capture offsets.
     - ``edges`` bench. The model part is open until the model is built.
   * - 7
     - The frequency window left out the replica intercept, the floor and the resistor's positive temperature coefficient, so two crossings reached about 200 MHz.
     - medium
     - Floor cut to about 2 uA per ring, f(1.1 V) aimed at 150 MHz at ff_hot and 185 MHz at the ff, -40 C, 1.71 V, res-low crossing.
     - ``span`` and ``fmax`` rows. The crossing runs are open.
   * - 8
     - Linearity had no allocation. The degenerated V-to-I converter steepens by 0.7 to 1 % of span at ss_cold, beyond the 0.5 % row.
     - medium
     - Linearity split by sign between the V-to-I curvature and the ring's compression, which is sized to cancel it at tt.
     - ``linearity`` row, with ``vtoi_curvature_pct`` and ``ring_curvature_pct`` printed by the tuning bench.
   * - 9
     - The 195 MHz ceiling ignored pulse-width distortion. At 195 MHz the half period exceeds 2.5 ns by only 64 ps.
     - low
     - The rule is set on the shortest pulse at a flip-flop input, with a level shifter rise/fall skew target of 20 ps at ff_hot.
     - ``min_pulse_ns`` printed by the tuning bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Vref is divided from vdda, so at ss, -40 C, 1.89 V with res high each ring gets only about 12 uA at vin = 0.7 V, its supply falls, and the level shifter's pull-ups gain drive. No CI corner has slow, cold and high supply together.
     - high
     - The level shifter floats the node that must fall next and lets a node rise only once its own input has nearly turned off, so the input nfets never fight a pull-up. It switches from a ring swing of 0.65 V at that crossing on slow 0.2 V/ns ramps, while the ring runs at about 0.83 V on 12 uA there. The tuning bench at that crossing measures 12.1 uA per ring at 0.7 V, span 86.4 MHz and linearity 0.47 %, and the edges bench there gives one shifter switching per ring edge at 0.7, 0.9 and 1.1 V (ring 0.46 %, sampled 3.6 %). The converter bench at that crossing counts within 0.04 % of 14 codes at 0.7, 0.9 and 1.1 V.
     - Row ``min_pulse_high_supply`` of the project's own: the tuning bench at ss_cold with vdd at 1.89 V, shortest level shifter output pulse at least one clock period. The converter bench at that crossing was run with ``signoff sim`` (``--corner ss_cold --at vdd=1.89``) and is not in CI.
   * - 11
     - Every row sits in a configuration of kind models, so the drawn core would never get DRC, LVS or an extracted edge row.
     - high
     - The drawn core has its own configuration of kind analog, and in the converter's configuration it is a leaf cell with its layout, so every bench simulates its extracted netlist.
     - ``signoff/core.toml``: DRC, LVS and the ``core_edge`` row on the extracted core at the three corners. ``edge`` and ``edge_mismatch`` in ``signoff/haviq.toml`` on the extracted core.
   * - 12
     - The toggle input delay omitted the samplers' clock tree, so setup slack of the logic is overstated at the slow corner.
     - medium
     - The toggle input delay must add the samplers' clock latency, clk pin to flip-flop clock: 171 ps rising (198 ps falling) at ss_cold, 111 ps at ff_hot, from the samplers' block bench.
     - Open until the logic flow is built (``logic_flow`` in ``signoff/pending``).
   * - 13
     - No crossing paired slow transistors with low resistance, the worst case for mirror headroom at vin = 1.1 V.
     - medium
     - The mirror overdrive was checked at ss, -40 C, 1.71 V, res low: the input device has 0.14 V across it against 0.10 V of saturation voltage, and the mirror outputs 0.56 V against 0.42 V with the rings at 1.15 V. Linearity misses there (1.10 %) and at ff, 125 C, res high (0.89 %).
     - Tuning bench at both crossings, run outside CI; both linearity misses are open in ``signoff/pending``.

Third review
------------

The budgets were worked again by arithmetic from the first circuit's measured figures, and the first circuit itself was read and rerun at tt. Findings 14 to 18 changed the plan. Findings 19 to 21 concern the project's benches and commands, and finding 22 came from the first extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The power allocation of 1.75 mW counted savings that no bench had measured. The measured clock buffer, level shifters and V-to-I overhead each came in above their share, and each MHz of f(1.1 V) costs about 9.4 uW spread over the samplers, the rings, the input branch and the level shifters. With measured parts the total stays above 1.8 mW at the old frequencies.
     - high
     - The power budget is rebuilt from the measured split, with f(1.1 V) and f(0.7 V) as the free variables, a clkbuf_4 clock buffer and a smaller V-to-I overhead.
     - ``power`` row at tt. The converter bench prints the power of each part at each level beside ``power_mw``.
   * - 15
     - Span at ss and at ff, both at 125 C with res high, scales with 1/Rs, and Rs there is about 1.2 times its typical value. Reaching 70 MHz at these crossings needs about 100 MHz of span at tt, which the power row cannot afford.
     - high
     - No crossing target above the specification. Both crossings are listed with this analysis and their best figures while span rests on Rs. No limit is eased.
     - ``make crossings`` (``doc/crossings.md``) and the rows of both crossings in ``signoff/pending``.
   * - 16
     - The noise budget took the mirror's contribution as about equal to that of Rs, but the mirror diode alone gives 1.8 times the power of Rs. At ff, 125 C with res high the noise scales with the resistor and comes near 42.6 uVrms.
     - high
     - Noise budget restated from the measured contributions. The ring current is cut by the mirror ratio rather than by Rs.
     - ``noise`` row at every corner, and the noise bench at ff_hot_reshigh in ``make crossings``.
   * - 17
     - The CPU budget broke once the drawn core, the model and the faults were counted: the converter bench cannot go below three levels of 100 clocks, and a fault reruns its row at every corner.
     - medium
     - Each bench cut to the shortest run that still measures its figure to a tenth of its limit, with a per-bench budget and CI under 45 minutes on 8 cores.
     - The README's bench time table, the Benches section of the design notes, and the wall time of ``.ci/run``.
   * - 18
     - In a straight row the links and strings that close the ring cross the whole row, about 17 fF against 3 fF on the other nodes. Those nodes slew more slowly and the interpolated edge moves by about 8 % of its spacing.
     - medium
     - Both rows in folded order (0, 6, 1, 5, 2, 4, 3), the slave mirrored the same way, so every link and string spans at most two pitches.
     - ``core_edge`` row on the extracted core in ``signoff/core.toml``, and ``edge`` in ``signoff/haviq.toml``.
   * - 19
     - No bench printed the power split, so the power analysis rested on waveforms played into parts outside CI.
     - medium
     - Each part of the converter has its own supply pin (vdda, vdds, vddd, vddc), and the converter bench prints each part's power at every level.
     - ``converter`` bench, figures ``power_analog``, ``power_shifters``, ``power_flops`` and ``power_clock`` at each level.
   * - 20
     - Linearity at tt rested on cancelling a V-to-I curvature of about -3 % against a ring curvature of about +3 %. The two follow different device parameters, so the crossings pulled them apart to 0.55 % to 1.10 %.
     - high
     - The tuning bench prints both curvatures at every run, and every crossing is run by one command with its misses kept in the table.
     - ``linearity`` row at every corner, the crossing table, and the rows in ``signoff/pending`` for each crossing left unmet.
   * - 21
     - The crossings were run by hand, so no one could repeat their figures.
     - medium
     - ``make crossings`` runs the tuning, edges, noise, startup and overrange benches at the six crossings of ``crossings/crossings.toml`` and writes their table, misses included.
     - ``doc/crossings.md``, generated by that target, with the command and commit in its header.
   * - 22
     - The first drawn core ran its rings at 0.674 of the schematic core's frequency at tt (84.2 MHz against 124.8 MHz at vin 1.1 V), because every ring node carried 11 fF to 12 fF of wiring, which moved span, power and the linearity balance.
     - high
     - Lighter wiring (Design notes, Core layout), and the V-to-I converter retuned on the extracted core.
     - Every bench of ``signoff/haviq.toml`` simulates the extracted core.
   * - 23
     - The plan took the SQNR gain of the slave ring as the 6 dB of a busy, white quantisation error. With noise and nonlinearity off, as the row asks, the quantiser is a noise-free first-order one whose error holds tones that follow where the tone's swing lies in counts: over nine tones near 1 MHz the gain is 4.08 dB at ss_cold, and moving each corner's curve by -12 to +12 MHz swings it between about 3.3 and 8.9 dB around a mean near 5.5 dB.
     - high
     - None that fits the other rows: raising the curves into the window that meets the row at every corner (+3 MHz and more) took the span and the noise at ff_hot past their limits in the third recorded attempt (design notes). The gain is taken over nine tones, so that one record's tones do not set it.
     - ``sqnr_gain`` row of the model bench at every corner (open, see ``signoff/pending``), and ``make gain-shift`` with ``doc/gain_shift.png``.

Fourth review
-------------

The built converter was read as a whole (schematics, spice levels, the drawn core, every bench and its script, the model, the logic and its constraints, the sign-off configurations and the open items) and rerun on a clean clone, looking for figures that would not hold on silicon. The SQNR gain was checked against an ideal phase quantiser written apart from the project. Runs G and H are the clean-clone ``.ci/run`` of commits 56f66b5 and 327a463.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The level shifter and the V-to-I converter were simulated from bare schematics. The shifter held no capacitor at all, although weak hvt pull-ups (W = 0.42 um) hold its nodes and one node floats until the next edge, so min_pulse, the sampled edge errors, the model's 28 edge delays and the shifters' power all rested on unloaded nodes.
     - high
     - Every internal net of both cells carries its estimated wire at 0.1 fF per um, with the length beside each capacitor (6.1 fF in a shifter, 56 fF in the converter). The figures before and after are in the design notes (Level shifter and V-to-I converter without wire loads): the worst sampled edge at ss_cold went from 5.52 % to 2.31 % of the spacing and power at tt from 1.863 mW to 1.885 mW.
     - Every ring bench, ``min_pulse_high_supply`` (5.535 ns at ss_cold and 1.89 V in run H), the model's edge fit and the converter bench's power split. Drawing both cells is later work (Haviq architecture, Layout of the other blocks).
   * - 25
     - With en low the floor current flows through stage 0's pfet into the hold nfet, so the held ring supply sits at 0.12 V at ff_hot (0.37 V at tt), nearly the unpowered start that finding 4 removed. Start-up was shown from one deterministic operating point only, and after vin falls below 0.7 V with en high the rings stop at ff_hot.
     - medium
     - Open. Probes at review passed 90 of 90 start-up samples (30 fixed-seed mismatch samples at each corner) and 24 of 24 recoveries from vin at 0 V for 250 ns (8 samples at each corner). Rows of the project's own for start-up under the 30 mismatch samples at ff_hot and for recovery from under-range come next (Haviq architecture, After the specification), with a hold that keeps the held supply defined if a sample fails.
     - ``startup`` row at every corner from one operating point (run H). No row yet covers mismatch or under-range.
   * - 26
     - vref is divided from vdda, so a slow supply change moves the count by 59 % of full scale per volt at tt (10 mV of droop is a 0.6 % offset for the buck's loop). In band the replica and knee filters carry that path, 8 to 22 times lower between 50 kHz and 5 MHz.
     - medium
     - Open. The supply response from DC to 5 MHz is to be measured, put on the datasheet with the ripple that keeps 44 dB, and given to the model. A reference that does not follow vdda, or the pseudo-differential input, is the later design change for the slow path.
     - The datasheet's supply sensitivity (``make datasheet-runs``, tuning at 1.71 V and 1.89 V). The in-band response has no run yet.
   * - 27
     - With noise and nonlinearity off, as the SQNR gain row asks, the quantisation error is tonal. An ideal phase quantiser on the ss_cold line with nine tones near 1 MHz gives 4.41 dB against the model's 4.43 dB, and 2.9 to 7.3 dB as the line moves by -12 to +12 MHz.
     - decision
     - None. The locked limits mark the row out of reach after its three recorded attempts, and it stays printed as unmet with its best figure. Retuning the converter in the fourth power attempt moved the line and the gain with it (4.22, 4.01 and 4.50 dB at tt, ss_cold and ff_hot in run H), as the analysis predicts.
     - ``sqnr_gain`` row of the model bench (open in ``signoff/pending``), ``make gain-shift`` with ``doc/gain_shift.png``.
   * - 28
     - The model bench reran the whole converter for the agreement, and each model fault reran the model bench at three corners, so the 28-flip-flop converter ran 36 times in CI and took half of its CPU (62 minutes on one machine, 29 on another).
     - medium
     - The converter bench fits the model from tuning, noise and capture runs beside its own three level runs and prints the agreement. The model bench keeps those three block runs and its tone records, with no whole-converter run.
     - ``model_agreement`` on ``converter.agreement_pct`` (0.071 % worst, at ff_hot, in run H); CI took 19 to 20 minutes in runs G and H on eight cores.
   * - 29
     - The mismatch bench ran at a fixed vin set for 125 MHz before the last retune, and nothing failed if a later change moved it.
     - low
     - A row of the project's own holds the nominal sample of the mismatch bench to 125 MHz +/- 2 %. It showed its worth at once: the fourth power attempt moved the nominal sample to 123.93 MHz (run G), and vin is now 1.25 V.
     - ``mismatch_frequency`` row at tt (run H).
   * - 30
     - At 1.89 V the knee tap of vdda sits too high: SNDR 41.00 dB at ff, -40 C.
     - high
     - Open after three attempts; needs a reference not following vdda.
     - ``make crossings-supply``, ``doc/crossings_supply.md``.
   * - 31
     - The clkbuf_2's slow clock left first flip-flops resolving past the logic's deadline at ss_cold: 315 ppm of toggles wrong, SNDR 43.81 dB.
     - high
     - A clkbuf_8; the model carries late toggles.
     - ``late_toggles`` row, 41.2 ppm (run I).

The same reading found that signoff's table labels every transistor figure of ``signoff/haviq.toml`` "schematic", although the run folders simulate the extracted core. The datasheet says which netlists each source simulates.
