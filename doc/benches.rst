Benches
=======

Every row of the specification and of the project is measured by a bench of ``signoff/haviq.toml``, which signoff runs at tt, ss_cold and ff_hot (the mismatch row at tt over 30 fixed-seed samples). The drawn core's own row is in ``signoff/core.toml``. Every transistor bench simulates the core from its extracted layout and the V-to-I converter, the level shifters and the samplers from their schematics with estimated wire loads.

============  ========  ====================================================================  ===============================================
Bench         Type      Circuit and stimulus                                                  Figures
============  ========  ====================================================================  ===============================================
tuning        deck      V-to-I converter, core, 14 level shifters into the flip-flops'        span_mhz, fmax_mhz, linearity_pct, both
                        data pins; vin at 9 DC levels from 0.70 V to 1.10 V, 1304 ns          curvatures, min_pulse_ns
edges         deck      as tuning at 0.7, 0.9 and 1.1 V, 556 ns, 10 ps step cap from 90 ns    error_pct, sampled_error_pct
mismatch      deck      as edges at vin 1.25 V (125 MHz at tt), 145 ns, 50 ps cap in its      error_pct (sigma over 30 samples), freq_mhz
                        25 ns window
noise         deck      V-to-I converter into the rings' operating point, .noise at 0.7,      vin_uvrms (worst of the three)
                        0.9 and 1.1 V from 10 kHz to 5 MHz
startup       deck      vin at 0.7 V, en rises at 100 ns, 620 ns                              oscillating, settle_ns, freq_mhz
overrange     deck      vin at 1.3 V and at vdda, 271 ns                                      fmax_mhz
converter     command   whole converter with the logic's summation in d_cosim, one 401 ns     code_error_pct, power_mw with its split by
                        run for each of vin 0.7, 0.9 and 1.1 V, 100 clocks each; beside       part, power_mean_mw, clock_latency_ps,
                        them the tuning, noise, capture and late-toggle runs that fit the     agreement_pct
                        model, then haviq_model at the same three levels
model         command   tuning, noise, capture and late-toggle runs, their fits, then         sndr_db, sqnr_gain_db, late_ppm
                        haviq_model's tone records in Icarus; no whole-converter run
logic         command   haviq_dsp against haviq_model, and the reset test, in Icarus          failures, reset_unknowns
flow          command   OpenROAD-flow-scripts on sky130hd, 2.5 ns clock, slow and fast        setup_slack_ns, hold_slack_ns, violations,
                        Liberty with a 5 % derate                                             area_um2
============  ========  ====================================================================  ===============================================

The tuning bench runs a fourth time at ss_cold with vdd at 1.89 V for the row min_pulse_high_supply, and the mismatch bench a 31st time at tt without mismatch for the row mismatch_frequency.

Converter bench
---------------

``benches/converter_levels.tcl`` cuts ``benches/converter.sp`` into one deck for each DC level (vin held from the start, 401 ns, a 100 ps step cap from 110 ns; ``runs::level_decks`` and ``fit::level_deck``) and starts the three runs side by side with the model's three fit runs (below). ``benches/converter.tcl`` reads the three data files and gives, at each level, the mean count over 100 clocks from 150 ns against 28 f Ts from the master ring's frequency, and the mean power of each supply over the same window: the V-to-I converter with both rings (vdda), the level shifters (vdds), the flip-flops with their XOR gates (vddd) and the clock buffer (vddc). haviq_model, fitted from the fit runs at the same corner, then converts the same three levels in Icarus, and the agreement is the worst difference of its mean counts against the transistors', in % of 14 counts (``fit::agreement``).

Model bench
-----------

``benches/model.tcl`` takes the parameters of haviq_model from transistor runs at the corner that it is given, which it shares with the converter bench through ``scripts/runs.tcl``. It writes copies of the tuning and noise decks with signoff's header and netlist in place of the cells from ``build/``, a deck of 61 flip-flops whose data edges move from 250 ps before to 50 ps after the clock edge in 5 ps steps, and the late-toggle pair. ngspice reads signoff's ``.spiceinit`` through ``SPICE_USERINIT_DIR``, so the tuning copy gives the tuning bench's frequencies exactly.

The late-toggle pair finds the data edge times whose toggle the logic reads wrong. ``late_clock`` runs the samplers block as at the top level, every ring input held and every toggle loaded by 12 fF, and records the flip-flops' clock. ``late`` replays that clock at one sampler, up to 2.4 ns after the clock pin edge and held from there, so that the first flip-flop keeps what it resolved to. For a ring pair edge of each direction through 1 kohm at a 1 V swing with 100 ps edges, it bisects the first flip-flop's capture boundary in 40 steps (to about 2e-21 s), then on each side the distance within which the toggle lies on the wrong side of vdd/2 at the logic's deadline, against what the first flip-flop resolved to 1 ns later, in 14 steps between 1e-20 s and 300 ps (``fit::late_clock``, ``fit::late_deck``). A first flip-flop still between 20 % and 80 % of the supply then counts as wrong. The deadline, 2556.2 ps after the clock pin edge in ``flow/toggle_deadline.tcl``, is the toggle inputs' delay plus their worst setup slack at the slow Liberty, written by ``make toggle-deadline``; the flow bench prints the routed logic's own figure and its margin over it (row toggle_deadline). Its ngspice runs use reltol 1e-6: at ss_cold the sum of the four widths came within 4 % of runs at reltol 1e-7, with the clkbuf_2 (1.573 ps against 1.626 ps) and with the clkbuf_8 (0.206 ps against 0.204 ps), though the small rising-data widths moved by up to 15 %.

==========  ===========================================  =====================================================================
Parameter   Run                                          Fit
==========  ===========================================  =====================================================================
curve       tuning sweep                                 ring frequency at each of the 9 levels, as the tuning bench takes it
edges       tuning sweep, 0.9 V level                    mean time of each level shifter output's rising and falling crossings
                                                         of vdd/2 against m T/28 after the master's rising crossing, with the
                                                         mean over the 28 removed
capture     61 flip-flops                                data-to-clock time at which each direction is still captured, about
                                                         the mean of the two
late        late-toggle pair                             widths of edge times about the capture boundary whose toggle is
                                                         wrong at the logic's deadline, for each direction and side: the
                                                         model drops the toggle of an edge that crossed less than the
                                                         captured-side width before the clock, and adds one for an edge that
                                                         crosses less than the missed-side width after it
noise       noise bench, worst of its three levels       density fitted to white plus flicker/f in relative error
jitter      tuning sweep and noise bench at 0.9 V        white frequency noise from the phase-noise formula of a ring of CMOS
                                                         inverters (A. A. Abidi, "Phase Noise and Jitter in CMOS Ring
                                                         Oscillators", IEEE Journal of Solid-State Circuits, 2006), with
                                                         V_char = (V_ring - 0.4 V) / (2/3) and eta = 1 assumed; an estimate
==========  ===========================================  =====================================================================

Icarus then runs the model with ``benches/model_tb.sv``: a -6 dBFS tone at bin 41 of a 16384-count record (about 1.001 MHz) after 1024 clocks for the SNDR, and nine tones at bins 33 to 49 (0.81 to 1.20 MHz) with noise, nonlinearity and late toggles off, each for both rings and for the master alone, for the SQNR gain. The gain is the mean noise of the nine master-alone records over the mean noise of the nine records with both rings (``sndr::mean_gain``), since one noise-free record's tonal quantisation error moves the gain by about a decibel from tone to tone. ``scripts/sndr.tcl`` takes the signal bin alone as signal and every other bin up to 5 MHz, DC excluded, as noise and distortion. The ring jitter is an estimate, and both the bench and the model say so in their logs. late_ppm is the sum of the four widths over two clock periods: the share of all edges read wrong, half of them rising.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project. The first lines of each say that it is a deliberate test bug.

==========================================  =====================================================  =================  ==========================================
Patch                                       Slip                                                   Check that fails   Result in run I
==========================================  =====================================================  =================  ==========================================
tests/faults/unfiltered_replica.patch       the replica's RC filter bypassed                       noise              caught
tests/faults/knee_input_on_reference.patch  the knee pair's input gate on its reference net        sndr               caught
tests/faults/late_comb.patch                the second comb one decimated sample late              logic_bench        caught
tests/faults/uninterleaved_strings.patch    each slave string bar joins two resistors of one       LVS                caught (signoff/core.toml)
                                            string
tests/faults/half_slave_mirror.patch        the slave ring's mirror output at half width           sqnr_gain          not run, since the row fails without it;
                                                                                                                      a listed miss in signoff/pending
==========================================  =====================================================  =================  ==========================================

CPU time
--------

Run H took 20.0 minutes (1198 s) on eight cores: about 1.5 minutes to build and run the unit tests, then both configurations side by side. In ``signoff/haviq.toml`` the benches took 858 s and the faults 250 s; ``signoff/core.toml`` took about 4 minutes beside them. The table gives each bench's wall time at each corner, from the first to the last file of its run folder, and its run-minutes over the three corners, the sum of the wall times of its ngspice runs. Each ngspice run is one thread, so run-minutes bound the CPU time from above; where more runs than cores share the machine, wall times exceed the CPU time.

=====================  ===========  ===========  ===========  ===========
Bench                  tt           ss_cold      ff_hot       Run-minutes
=====================  ===========  ===========  ===========  ===========
converter              583 s        580 s        548 s        119
model                  394 s        387 s        275 s        34
edges                  617 s        530 s        605 s        29
tuning                 174 s        143 s        173 s        10
tuning at 1.89 V                    107 s                     (in tuning)
mismatch, 30 samples   19 s each                              10
startup                79 s         75 s         75 s         4
overrange              61 s         45 s         50 s         3
noise                  41 s         51 s         50 s         2
logic                  13 s                                   Icarus
flow                   205 s                                  OpenROAD on all cores
=====================  ===========  ===========  ===========  ===========

The table is of run H, before the late-toggle pair. In run I that pair (``late_clock`` about 20 s and ``late`` about 90 s on a free core, one after the other) ran at each corner in the model and the converter bench beside their tuning runs, which it does not outlast: over the six it took 54 run-minutes, as did those tuning runs, with the machine shared by two more ngspice runs for the first 11 minutes of the 29.

The converter bench holds over half of the run-minutes: at each corner its three 401 ns runs of the whole converter with 28 clocked flip-flops take about nine minutes each with the cores shared, beside its tuning, capture and noise runs (about six, four and one minute). It is the only bench that runs the whole converter, so the faults, which rerun the model bench under knee_input_on_reference and the noise and logic benches under their own faults, took 250 s. Before the agreement moved to the converter bench the whole converter ran 36 times in CI, and run F took 62 minutes on another machine (33 minutes of benches and 25 of faults).

Runs
----

The figures of the README and the datasheet come from the clean-clone CI runs below. Each later run gave the figures of the run before it to the printed digit, except where its commit changed the circuit or a bench.

=====  =======  ==========  =================================================================================================
Run    Commit   CI time     What changed
=====  =======  ==========  =================================================================================================
C      722de37  78 min      the model bench's converter run split by level
D      53da8e1  70 min      the tuning sweep's step cap held throughout
E      6815029  69 min      the converter bench's three levels as separate runs
F      efc5feb  62 min      tone record settings in one place; commit 375fac6, with the same circuit and benches,
                            took 29 minutes on another machine
G      56f66b5  19.4 min    wire loads in the level shifter and the V-to-I converter, the fourth power attempt (V-to-I overhead
                            cut, clkbuf_2), the agreement judged in the converter bench, the mismatch_frequency row
H      327a463  20.0 min    the mismatch bench at vin 1.25 V
I      49f31df  28.6 min    the late-toggle pair in the model and converter benches, a clkbuf_8 for the samplers, rows late_toggles
                            and toggle_deadline; two more ngspice runs shared the machine for its first 11 minutes
=====  =======  ==========  =================================================================================================
