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

| Row | Limit | Worst figure | Corner | Run |
|---|---|---|---|---|
| span | at least 70 MHz | 71.04 MHz | ff_hot | A |
| fmax | at most 195 MHz | 101.3 MHz | tt | A |
| linearity | at most 0.5 % | 0.317 % | tt | A |
| noise | at most 40 uV | 38.1 uV | ff_hot | A |
| edge_mismatch | sigma at most 3 % | 0.44 % | tt, 30 samples | A |
| startup, startup_stretch | oscillating, at most 200 ns (stretch) | 1, 80.5 ns | ss_cold | A |
| power | at most 1.8 mW (tt) | 1.864 mW, missed and open | tt | converter bench, commit 52cda38 |
| function_typical | at most 2 % | 0.034 % | tt | converter bench, commit 52cda38 |
| sndr | at least 44 dB | 46.38 dB | tt (ss_cold 48.83, ff_hot not run) | model bench, commit 9631bbe |
| sqnr_gain | at least 4.5 dB | 4.62 dB | ss_cold (tt 6.61) | model bench, commit 9631bbe |
| model_agreement | at most 2 % | 0.071 % | ss_cold | model bench, commit 9631bbe |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | logic bench, commit 1bc122d |
| setup_slack, hold_slack, route | at least 0, at least 0, 0 | 0.044 ns, 0.127 ns, 0 | slow and fast Liberty | flow bench, commit 98a09dd |

Run A is the sign-off run that `.ci/run` started on a clean clone of commit 181c4e5, read from its run folders before it ended; its verdict is not known. Edge, overrange and function at every corner were met in the CI run of commit b2d7d7e, whose circuit differed only in the V-to-I converter's vref, knee tail and mirror ratio. Open items, each with its best figure and reason, are in `signoff/pending`.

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
| `scripts/crossings_table.tcl` | writes the crossing table from a crossings run |
| `scripts/model_fit.tcl` | fits of the model's parameters (curve, edge delays, capture offsets, noise density, jitter estimate) and the parameter file |
| `scripts/sndr.tcl` | SNDR of a coherent tone record |
| `scripts/datasheet_tables.tcl` | writes the datasheet's table of rows from a sign-off run's `values.csv` |
| `datasheet/` | configuration of the datasheet's runs outside CI |
| `tests/` | unit tests of the measurement scripts and the logic, planted faults, test inputs |
| `signoff/` | sign-off configurations (the converter, the drawn core), the copy of the locked limits, the list of open items |
| `doc/` | datasheet, design review, design notes, the drawn core's reference page, the crossing table, the plots and their script |

## Bench CPU time

The CI run of commit b2d7d7e took 54 minutes on 8 cores: 2552 s for the sign-off of `signoff/haviq.toml` and 506 s for `signoff/core.toml`, one after the other. The two configurations now run side by side. The model bench (below) and the flow bench came after that run, and the clean-clone run of commit 181c4e5 was still running after 66 minutes; there each edges run passed its 45-minute time-out while sharing the cores with the model bench's four runs a corner and with other work, so the edges time-out is now 90 minutes. CI is therefore over its 45-minute aim; this is listed in `signoff/pending` (`bench_time`), and the model fault stays out of CI for the same reason (`fault_model_figure`). Figures of single runs at tt alone with `signoff sim`: converter about 15 CPU minutes, tuning about 13 minutes, flow about 6 minutes, logic 11 s.

## Model bench

The model bench (`benches/model.tcl`, a command bench) takes the parameters of `haviq_model` from transistor runs at the corner that it is given. It writes copies of the converter, tuning and noise decks into its run folder with sign-off's header and netlist in place of the cells from `build/`, adds a deck of 61 flip-flops for the capture offsets, and starts the four ngspice runs at once. ngspice reads sign-off's `.spiceinit` through `SPICE_USERINIT_DIR`, so the tuning copy gives the tuning bench's frequencies exactly (tt, all 9 levels alike to six digits).

| Parameter | Run | Fit |
|---|---|---|
| curve | tuning sweep | ring frequency at each of the 9 levels, as the tuning bench measures it |
| edges | tuning sweep, 0.9 V level | mean time of each level shifter output's rising and falling crossings of vdd/2 against m T/28 after the master's rising crossing, mean over the 28 removed |
| capture | 61 flip-flops, data edges 250 ps before to 50 ps after the clock edge in 5 ps steps | data-to-clock time at which each direction is still captured, about the mean of the two |
| noise | noise bench, worst of its three levels | density fitted to white + flicker/f in relative error |
| jitter | tuning sweep (ring current and frequency at 0.9 V) and noise bench (ring supply at 0.9 V) | white frequency noise from the phase-noise formula of a ring of CMOS inverters (A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal of Solid-State Circuits, 2006), with V_char = (V_ring - 0.4 V) / (2/3) and eta = 1 assumed |

The parameter file goes to `model.params` in the run folder. Icarus then runs the model with `benches/model_tb.sv` four times: a -6 dBFS tone at bin 41 of a 16384-count record (about 1.001 MHz) after 1024 clocks, the same tone with noise and nonlinearity off for both rings and for the master alone, and the three DC levels of the converter bench with its timing. `scripts/sndr.tcl` takes the signal bin alone as signal and every other bin up to 5 MHz, DC excluded, as noise and distortion. The agreement is the worst difference of the mean counts over 100 clocks against the converter run, in % of 14 counts. The ring jitter is an estimate, and both the bench and the model say so in their logs.

At tt the SNDR is set by the curve's nonlinearity: the same record gives 54.3 dB with the least-squares line in place of the curve, and 46.4 dB with front-end noise off, so noise, edge delays and the jitter estimate cost little. The SQNR gain at ss_cold (4.62 dB) is close to its 4.5 dB limit.

| Sub-run | Wall time at tt | Wall time at ss_cold |
|---|---|---|
| converter | 31.3 min | 34.1 min |
| tuning | 15.5 min | 14.1 min |
| capture | 5.0 min | 4.7 min |
| noise | 2.7 min | 2.7 min |
| fits and Icarus | 10 s | 10 s |

These times were taken with about ten ngspice runs of other work on the eight cores. The converter run alone takes about 15 CPU minutes at tt, so the bench's 20-minute budget holds only on a quiet machine.
