# Haviq

Haviq is an open-loop ring-VCO ADC for a SKY130 power-management chip. It digitises a buck converter's current-sense voltage (0.7 V to 1.1 V, single-ended) at 400 MS/s. A source-degenerated V-to-I converter starves two identical seven-stage differential ring oscillators with equal currents. A resistive network interpolates between opposite phases of consecutive master stages and injects the midpoints into the slave ring, so that the slave's crossings fall halfway between the master's and the sampled edges per period double from 14 to 28. Each stage of both rings is level-shifted and sampled by two flip-flops and an XOR, and the logic sums the fourteen toggle bits of every clock into a count of 0 to 14.

```
            vdda                         vdda                    vddd
             |                            |                       |
 vin --[1k]--+--> vtoi --iring_m--> master ring --x,y[6:0]--+--> 7 samplers --+
 ibias ----->|          \                 |                 |                 +--> toggle[13:0] --> haviq_dsp --> count[3:0]
 en -------->|           iring_s--> slave ring --x,y[6:0]---+--> 7 samplers --+
                                          ^                            ^
                          interp (28 res_high_po, 14 paired strings)   clk (400 MHz, clkbuf_4)
```

The technique follows L. M. Alvero-González, L. Hernández and E. Gutiérrez, "Resolution enhancement of VCO-based ADCs by passive interpolation and phase injection" (DCIS 2019), sections II and III. The two-flip-flop and XOR differentiator follows Madhulika, "Design of multi-bit multi-phase VCO-based ADC", section 2.2.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | V-to-I converter and both rings, 1.8 V |
| vdds | supply | level shifters; joins vdda on the chip |
| vddd | supply | flip-flops and XOR gates of the samplers, and the logic |
| vddc | supply | samplers' clock buffer; joins vddd on the chip |
| vss | ground | common ground |
| vin | input | current-sense voltage, 0.7 V to 1.1 V, through the sensing network's 1 kohm |
| ibias | input | bias current into the pin, reference of the ring floor currents and of the over-range clamp |
| en | input | enable; low holds both rings at stage 0 |
| clk | input | 400 MHz sample clock |
| toggle0 to toggle13 | output | one toggle bit per sampled phase and clock, to the logic |

The four supplies are separate pins so that the converter bench can measure the power of each part.

## Results

`doc/datasheet.rst` holds every row at every corner with its limit, figure, margin, source (transistors with the core extracted, the model, or the routed logic) and the run that made it, together with power by part, area, start-up, supply sensitivity and the crossings. In short:

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| span | at least 70 MHz | 71.04 MHz | ff_hot | transistors, core extracted |
| fmax | at most 195 MHz | 101.3 MHz | tt | transistors, core extracted |
| linearity | at most 0.5 % | 0.318 % | tt | transistors, core extracted |
| noise | at most 40 uV | 38.1 uV | ff_hot | transistors |
| edge | at most 5 % | 1.156 % | ss_cold | transistors, core extracted |
| edge_mismatch | sigma at most 3 % | 0.445 % | tt, 30 samples | transistors, core extracted |
| power | at most 1.8 mW (tt) | 1.863 mW, missed and open after three recorded attempts | tt | transistors, core extracted |
| startup, startup_stretch | oscillating, at most 200 ns (stretch) | 1, 80.5 ns | ss_cold | transistors, core extracted |
| function_typical, function | at most 2 % | 0.037 % | tt | transistors, core extracted, with the logic in d_cosim |
| sndr | at least 44 dB | 46.55 dB | tt (ss_cold 48.81, ff_hot 47.40) | model |
| sqnr_gain | at least 4.5 dB | 4.43 dB over nine tones, missed and open after three recorded attempts | ss_cold (tt 5.08, ff_hot 5.28) | model |
| model_agreement | at most 2 % | 0.048 % | ss_cold | model against transistors |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | RTL in Icarus |
| setup_slack, hold_slack, route | at least 0, at least 0, 0 | 0.044 ns, 0.127 ns, 0 | slow and fast Liberty | routed logic |
| overrange (own) | at most 195 MHz | 137.5 MHz | tt | transistors, core extracted |
| min_pulse, min_pulse_high_supply (own) | at least 2.5 ns | 4.90 ns, 5.54 ns at ss_cold and 1.89 V | tt | transistors, core extracted |
| core_edge (own, `signoff/core.toml`) | at most 5 % | 1.157 % | ss_cold | extracted core alone |

Every figure is from run F, the CI run (`.ci/run`) on a clean clone of commit efc5feb, which took 62 minutes on eight cores and ended in SIGNOFF OPEN for `signoff/haviq.toml` (open: power, sqnr_gain and the fault `half_slave_mirror`, all in `signoff/pending`) and SIGNOFF PASS for `signoff/core.toml` (DRC, LVS, the core's row and its layout fault). Run E (commit 6815029, 69 minutes) gave the same figures to the printed digit. Against run D (commit 53da8e1, 70 minutes) the only circuit figures that moved are the converter bench's, which now runs its three levels as separate runs (code error 0.0370 % instead of 0.0365 % at tt, power 1.86338 mW instead of 1.86332 mW); every other figure, the model's included, came out the same. Open items, each with its best figure and reason, are in `signoff/pending`.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; the first lines of each say that it is a deliberate test bug.

| Patch | Slip | Row that must fail | Result |
|---|---|---|---|
| `tests/faults/unfiltered_replica.patch` | the replica's RC filter bypassed | noise | caught |
| `tests/faults/late_comb.patch` | the second comb one decimated sample late | logic_bench | caught |
| `tests/faults/uninterleaved_strings.patch` (`signoff/core.toml`) | each slave string bar joins two resistors of one string | LVS | caught |
| `tests/faults/half_slave_mirror.patch` | the slave ring's mirror output at half width | sqnr_gain | not caught (5.40, 6.13, 6.02 dB at tt, ss_cold, ff_hot in runs E and F, above the fault-free figures); a listed miss in `signoff/pending` |
| `tests/faults/knee_input_on_reference.patch` | the knee pair's input gate labelled with its reference net | sndr | caught (35.44, 37.01, 36.32 dB at tt, ss_cold, ff_hot in runs E and F) |

## Commands

| Command | What it does |
|---|---|
| `make layout` | draws the core with Magic (`layout/core.tcl`) into `build/layout/core.gds` |
| `make signoff` | builds the netlists, the layout and the co-simulation, then runs every configuration in `signoff/` whole |
| `make test` | builds everything, runs the unit tests (`make unit`), prints `signoff/pending` and runs every configuration in `signoff/` whole, side by side, then prints their logs in turn (`signoff/core.toml`, then `signoff/haviq.toml`) |
| `make crossings` | runs the tuning, edges, noise, startup and overrange benches at the six crossings of `crossings/crossings.toml` and writes their table into `doc/crossings.md`, misses included; not part of CI |
| `make core-image` | draws `doc/core_layout.png` from the built GDS |
| `make flow` | takes `haviq_dsp` through OpenROAD-flow-scripts on sky130hd into `build/flow` and prints its slacks, violations and area, as the sign-off bench `flow` does |
| `make datasheet-runs` | runs the datasheet's own benches outside CI (`datasheet/datasheet.toml`): power-up settling at the three corners and the tuning curve at tt with vdd at 1.71 V and 1.89 V |
| `make plots` | draws `doc/tuning.png` and `doc/model_spectrum.png` from the whole sign-off run in `build/signoff/haviq`, with matplotlib from a virtual environment in `build/plots`; not part of CI |
| `make gain-shift` | runs the model's nine SQNR gain tones with each corner's fitted curve of the whole sign-off run in `build/signoff/haviq` moved by -12 to +12 MHz (`scripts/gain_shift.tcl`, about 35 CPU-minutes of Icarus), writes `build/gain_shift.csv` and draws `doc/gain_shift.png`; not part of CI |
| `make sampler-timing` | times the samplers on transistors at ss_cold and ff_hot (`flow/sampler_timing.toml`) and writes `flow/sampler_timing.tcl`, the toggle input delay of the logic's SDC; not part of CI, and the generated file is committed |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

The project needs the tool `signoff`, the machine's sign-off command, which judges every row of the specification at the corners and with the mismatch samples that `signoff/haviq.limits.toml` sets. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. Other tools used as installed: xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, tclsh with tcllib, OpenROAD and Yosys, OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`.

## Layout of the sources

| Path | Content |
|---|---|
| `cells/` | xschem leaf cells: vtoi, ring_stage, interp, lvlshift |
| `layout/` | Magic script of the drawn core and the script of its picture |
| `crossings/` | configuration of the six crossings, outside the sign-off configurations |
| `flow/` | the logic's flow script, its SDC, the sampler timing configuration with its generated results, and the readers of the flow's reports |
| `spice/` | hand-written levels: ring, core, ring_wires, sampler, samplers, haviq |
| `rtl/haviq_dsp.sv` | logic: registered popcount of the toggles and sinc-squared decimation by 8 (dout, dvalid) |
| `model/haviq_model.sv` | real-number model of the converter, read from a parameter file (examples in `tests/cases/`), whose parameters the model bench fits at each corner |
| `benches/` | ngspice decks, their Tcl measurement scripts, bench-only loads and the d_cosim wrapper |
| `scripts/measure.tcl` | measurement procedures shared by the bench scripts |
| `scripts/runs.tcl` | concurrent ngspice and Icarus runs for the command benches, and the whole converter's one-level decks that the converter and model benches share |
| `scripts/crossings_table.tcl` | writes the crossing table from a crossings run |
| `scripts/model_fit.tcl` | fits of the model's parameters (curve, edge delays, capture offsets, noise density, jitter estimate) and the parameter file |
| `scripts/sndr.tcl` | SNDR of a coherent tone record, and the mean SQNR gain over several records |
| `scripts/gain_shift.tcl` | the model's SQNR gain against a shift of each corner's fitted curve (`make gain-shift`) |
| `scripts/datasheet_tables.tcl` | writes the datasheet's table of rows from a sign-off run's `values.csv` |
| `datasheet/` | configuration of the datasheet's runs outside CI |
| `tests/` | unit tests of the measurement scripts and the logic, planted faults, test inputs |
| `signoff/` | sign-off configurations (the converter, the drawn core), the copy of the locked limits, the list of open items |
| `doc/` | datasheet, design review, design notes, the drawn core's reference page, the crossing table, the plots and their script |

## Bench CPU time

Run F, the CI run of commit efc5feb on a clean clone, took 62 minutes on eight cores: about 3 minutes to build and run the unit tests, then the two configurations side by side. `signoff/core.toml` took about 7 minutes. In `signoff/haviq.toml` the benches took 33 minutes with every core busy: the converter and model benches started 9 to 13 minutes in, after the tuning, noise, edges and mismatch rows, and took 19 to 20 minutes each. The faults then took 25 minutes: the two model faults at tt and ss_cold together with the noise and logic faults, 16 minutes, then both at ff_hot, 9 minutes. Run E (commit 6815029), with the same benches, took 69 minutes, every bench about 15 % longer, the unchanged ones too, so the machine's own speed moves CI by several minutes. Run D (commit 53da8e1) had taken 70 minutes, when the converter bench was one 973 ns run that ended 8 minutes after every other bench; cutting it into one run per level (design notes, converter bench split by level) took 2.3 minutes off the benches in run E, since they are bound by the cores rather than by their longest run.

Nearly half of CI's CPU goes to the whole converter: 18 runs of 401 ns in the benches (three levels at three corners in the converter bench, and again in the model bench) and 18 more under the two model faults, each about 6.5 CPU-minutes at tt with the cores free. A run of one level at tt takes 6385 time points and 36804 Newton iterations, about 10.6 ms each, and ngspice's own device code takes 89 % of the CPU (perf). ngspice options moved that cost by a few percent at most (design notes), so CI stays over its 45-minute aim; this is listed in `signoff/pending` (`bench_time`).

Wall times of single benches at tt with `signoff sim`, each with seven to eleven ngspice runs sharing the eight cores (design notes, flip-flops and solver in the ring benches):

| Bench | Wall time at tt | Simulated |
|---|---|---|
| converter | 7.1 min | three runs of 401 ns side by side, whole converter with its 28 flip-flops, 100 ps cap from 110 ns (19.3 CPU-minutes; run beside the model bench alone) |
| edges | 15 min | 556 ns, 10 ps cap from 90 ns on |
| tuning | 5.6 min | 1304 ns, 100 ps cap from 100 ns to the end |
| startup | 1.9 min | 620 ns, 200 ps cap |
| overrange | 1.8 min | 271 ns |
| noise | 1.8 min | 200 ns transient, then three .noise sweeps |
| mismatch, one sample | 1.0 min | 145 ns, 50 ps cap in the 25 ns window |
| model | 7.5 min | its three converter runs, tuning, noise and capture runs at once (below; 28 CPU-minutes; run beside the converter bench alone) |
| logic | 15 s | Icarus |
| flow | 13 min in run F | OpenROAD on all cores |

The mismatch row runs 30 samples, and the tuning bench runs a fourth time at ss_cold and 1.89 V for min_pulse_high_supply.

## Model bench

The model bench (`benches/model.tcl`, a command bench) takes the parameters of `haviq_model` from transistor runs at the corner that it is given. It writes copies of the converter, tuning and noise decks into its run folder with sign-off's header and netlist in place of the cells from `build/`, cuts the converter deck into three runs of one DC level each, exactly as the converter bench does (vin held from the start, 401 ns, the 100 ps cap from 110 ns; `runs::level_decks` and `fit::level_deck`), adds a deck of 61 flip-flops for the capture offsets, and starts the six ngspice runs at once. ngspice reads sign-off's `.spiceinit` through `SPICE_USERINIT_DIR`, so the tuning copy gives the tuning bench's frequencies exactly (tt, all 9 levels alike to six digits).

| Parameter | Run | Fit |
|---|---|---|
| curve | tuning sweep | ring frequency at each of the 9 levels, as the tuning bench measures it |
| edges | tuning sweep, 0.9 V level | mean time of each level shifter output's rising and falling crossings of vdd/2 against m T/28 after the master's rising crossing, mean over the 28 removed |
| capture | 61 flip-flops, data edges 250 ps before to 50 ps after the clock edge in 5 ps steps | data-to-clock time at which each direction is still captured, about the mean of the two |
| noise | noise bench, worst of its three levels | density fitted to white + flicker/f in relative error |
| jitter | tuning sweep (ring current and frequency at 0.9 V) and noise bench (ring supply at 0.9 V) | white frequency noise from the phase-noise formula of a ring of CMOS inverters (A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal of Solid-State Circuits, 2006), with V_char = (V_ring - 0.4 V) / (2/3) and eta = 1 assumed |

The parameter file goes to `model.params` in the run folder. Icarus then runs the model with `benches/model_tb.sv`: a -6 dBFS tone at bin 41 of a 16384-count record (about 1.001 MHz) after 1024 clocks for the SNDR; nine tones at bins 33 to 49 (0.81 to 1.20 MHz) with noise and nonlinearity off, each for both rings and for the master alone, for the SQNR gain; and the three DC levels of the converter bench with its timing. The SQNR gain is the mean noise of the nine master-alone records over the mean noise of the nine records with both rings (`sndr::mean_gain`), since one noise-free record's tonal quantisation error moves the gain by about a decibel from tone to tone. `scripts/sndr.tcl` takes the signal bin alone as signal and every other bin up to 5 MHz, DC excluded, as noise and distortion. The agreement is the worst difference of the mean counts over 100 clocks against the converter run, in % of 14 counts. The ring jitter is an estimate, and both the bench and the model say so in their logs.

At tt the SNDR is set by the curve's nonlinearity: the same record gives 54.3 dB with the least-squares line in place of the curve, and 46.4 dB with front-end noise off, so noise, edge delays and the jitter estimate cost little (commit 9631bbe). The SQNR gain misses its 4.5 dB limit at ss_cold: 4.19 dB on bin 41 alone (commit 57a4397), 4.08 dB over the nine tones on run C's fitted parameters, and 4.43 dB over the nine tones in runs D, E and F, whose edge delays differ from run C's by at most 1.7 ps. `make gain-shift` moves each corner's fitted curve by -12 to +12 MHz and shows the gain swinging between about 3.3 and 8.9 dB with the curve's position in counts (`doc/gain_shift.png`, design notes; `signoff/pending`).

| Sub-run | tt, signoff sim | ss_cold, run F | ff_hot, run F |
|---|---|---|---|
| converter, three runs of one level | 6.3 to 7.1 min | 18.5 to 19.5 min | 17.7 to 18.5 min |
| tuning | 4.1 min | 14.7 min | 14.7 min |
| capture | 2.8 min | 8.8 min | 8.9 min |
| noise | 1.2 min | 5.0 min | 4.5 min |
| fits and Icarus (20 records) | 4 s | 5 s | 4 s |

The tt column is `signoff sim signoff/haviq.toml model --corner tt` on commit 6815029, with the converter bench's three runs sharing the cores; the others are the model bench's runs in run F, with the rest of CI on the cores. The three converter runs set the bench's wall time.
