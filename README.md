# Haviq

Haviq is an open-loop ring-VCO ADC for a SKY130 power-management chip. It digitises a buck converter's current-sense voltage (0.7 V to 1.1 V, single-ended) at 400 MS/s. A source-degenerated V-to-I converter starves two identical seven-stage differential ring oscillators with equal currents. A resistive network interpolates between opposite phases of consecutive master stages and injects the midpoints into the slave ring, so that the slave's crossings fall halfway between the master's and the sampled edges per period double from 14 to 28. Each stage of both rings is level-shifted and sampled by two flip-flops and an XOR, and the logic sums the fourteen toggle bits of every clock into a count of 0 to 14 and decimates it by 8 with a sinc-squared filter.

```
            vdda                         vdda                    vddd
             |                            |                       |
 vin --[1k]--+--> vtoi --iring_m--> master ring --x,y[6:0]--+--> 7 samplers --+
 ibias ----->|          \                 |                 |                 +--> toggle[13:0] --> haviq_dsp --> count[3:0]
 en -------->|           iring_s--> slave ring --x,y[6:0]---+--> 7 samplers --+                               dout[9:0], dvalid
                                          ^                            ^
                          interp (28 res_high_po, 14 paired strings)   clk (400 MHz, clkbuf_8)
```

The technique follows L. M. Alvero-González, L. Hernández and E. Gutiérrez, "Resolution enhancement of VCO-based ADCs by passive interpolation and phase injection" (DCIS 2019), sections II and III. The two-flip-flop and XOR differentiator follows Madhulika, "Design of multi-bit multi-phase VCO-based ADC", section 2.2.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | V-to-I converter and both rings, 1.71 V to 1.89 V |
| vdds | supply | level shifters; joins vdda on the chip |
| vddd | supply | flip-flops and XOR gates of the samplers, and the logic |
| vddc | supply | samplers' clock buffer; joins vddd on the chip |
| vss | ground | common ground |
| vin | input | current-sense voltage, 0.7 V to 1.1 V, through the sensing network's 1 kohm |
| ibias | input | 10 uA into the pin, reference of the ring floor currents and of the over-range clamp |
| en | input | enable; low holds both rings at stage 0 |
| clk | input | 400 MHz sample clock |
| toggle0 to toggle13 | output | one toggle bit per sampled phase and clock, to the logic |
| rst_n, count[3:0], dout[9:0], dvalid | logic | reset, count per clock, decimated word at 50 MS/s and its strobe |

The four supplies are separate pins so that the converter bench can measure the power of each part.

## Results

Every figure below is from run I, the CI run (`.ci/run`) on a clean clone of commit 49f31df, which took 29 minutes on eight cores. `doc/datasheet.rst` holds every row at every corner with its margin, and the power split, area, start-up, supply sensitivity and crossings.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| span | at least 70 MHz | 71.13 MHz | ff_hot | transistors, core extracted |
| fmax | at most 195 MHz | 101.2 MHz | tt | transistors, core extracted |
| linearity | at most 0.5 %, deviation from the least-squares line through the nine levels, % of span | 0.340 % | ff_hot | transistors, core extracted |
| noise | at most 40 uV | 38.55 uV | ff_hot | transistors |
| edge | at most 5 % | 1.154 % | ss_cold | transistors, core extracted |
| edge_mismatch | sigma at most 3 % | 0.445 % | tt, 30 samples | transistors, core extracted |
| power | at most 1.8 mW (tt) | 1.882 mW, missed after four recorded attempts | tt | transistors, core extracted |
| startup, startup_stretch | oscillating, at most 200 ns (stretch) | 1, 80.2 ns | ss_cold | transistors, core extracted |
| function_typical, function | at most 2 % | 0.028 % | tt | transistors, core extracted, with the logic in d_cosim |
| sndr | at least 44 dB | 48.26 dB | ss_cold | model, with the late toggles |
| sqnr_gain | at least 4.5 dB | 4.01 dB, out of reach after three recorded attempts | ss_cold (tt 4.22, ff_hot 4.50) | model |
| model_agreement | at most 2 % | 0.094 % | ff_hot | model against transistors |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | RTL in Icarus |
| setup_slack, hold_slack, route | at least 0, at least 0, 0 | 0.050 ns, 0.119 ns, 0 | slow and fast Liberty | routed logic |
| late_toggles (own) | at most 50 ppm of edges | 41.2 ppm | ss_cold (0 at tt and ff_hot) | transistors, samplers |
| toggle_deadline (own) | at least 0 ps | 0.1 ps | slow Liberty | routed logic |
| overrange (own) | at most 195 MHz | 136.6 MHz | tt | transistors, core extracted |
| min_pulse, min_pulse_high_supply (own) | at least 2.5 ns | 4.92 ns, 5.54 ns at ss_cold and 1.89 V | tt | transistors, core extracted |
| mismatch_frequency (own) | 125 MHz +/- 2 % | 125.12 MHz | tt, nominal sample | transistors, core extracted |
| core_edge (own, `signoff/core.toml`) | at most 5 % | 1.154 % | ss_cold | extracted core alone |

"Transistors" means the drawn core from its extracted layout, with the V-to-I converter, the level shifters and the samplers from their schematics with estimated wire loads. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Run I ended in SIGNOFF PASS for `signoff/core.toml` (DRC, LVS, the core's row and its layout fault) and SIGNOFF OPEN for `signoff/haviq.toml`, where everything that failed stands in `signoff/pending`: power, sqnr_gain and the planted fault half_slave_mirror, which that row cannot catch. The crossings that miss a row are listed there too.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists from xschem, the core's layout with Magic and the d_cosim model of the logic |
| `make test` | builds everything, runs the unit tests (`make unit`), prints `signoff/pending` and runs every configuration in `signoff/` whole, side by side; this is what CI runs |
| `make signoff` | as `make test`, without the unit tests |
| `make crossings` | the shortest benches at the six crossings of `crossings/crossings.toml`, into `doc/crossings.md`, misses included; not part of CI |
| `make crossings-supply` | the model bench at 1.71 V and 1.89 V, -40 C and 125 C (and 25 C for tt) for tt, ss and ff (`crossings/supply.toml`), into `doc/crossings_supply.md`, misses included; not part of CI |
| `make datasheet-runs` | power-up settling at the three corners and the tuning curve at 1.71 V and 1.89 V (`datasheet/datasheet.toml`); not part of CI |
| `make sampler-timing` | times the samplers on transistors at ss_cold and ff_hot and writes `flow/sampler_timing.tcl`, the logic's toggle input delay (generated, committed) |
| `make toggle-deadline` | after `make sampler-timing`: the flow, then `flow/toggle_deadline.tcl`, the latest time after the clock pin edge at which the logic takes a toggle, which the model bench's late-toggle run is given (generated, committed) |
| `make flow` | the logic through OpenROAD-flow-scripts on sky130hd into `build/flow` |
| `make plots`, `make gain-shift`, `make core-image` | the datasheet's plots from a whole sign-off run, the SQNR gain against a shift of the tuning curve, and the picture of the drawn core |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

## Tools

The project needs the tool `signoff`, the machine's sign-off command, which judges every row of the specification at the corners and with the mismatch samples that `signoff/haviq.limits.toml` sets. Its last line is the verdict, and only SIGNOFF PASS is signed off. Other tools, used as installed: xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, tclsh with tcllib, OpenROAD and Yosys, OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`.

## Sources

| Path | Content |
|---|---|
| `cells/` | xschem leaf cells: vtoi, ring_stage, interp, lvlshift |
| `spice/` | hand-written levels: ring, core, ring_wires, sampler, samplers, haviq |
| `layout/` | Magic script of the drawn core and the script of its picture |
| `rtl/haviq_dsp.sv` | logic: registered popcount of the toggles and sinc-squared decimation by 8 |
| `model/haviq_model.sv` | real-number model, read from a parameter file that the benches fit at each corner |
| `benches/`, `scripts/` | ngspice decks, command benches and their Tcl measurement scripts |
| `flow/` | the logic's flow script, its SDC and the sampler timing |
| `signoff/` | sign-off configurations, the copy of the locked limits and the open items |
| `crossings/`, `datasheet/` | configurations of the runs outside CI |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, benches and their CPU time (`doc/benches.rst`), design review, design notes, the drawn core, crossings, plots |
