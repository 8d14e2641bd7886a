# Haviq

Haviq is an open-loop ring-VCO ADC for a SKY130 power-management chip. It digitises a buck converter's current-sense voltage (0.7 V to 1.1 V, single-ended) at 400 MS/s. A source-degenerated V-to-I converter starves two identical seven-stage differential ring oscillators with equal currents. A resistive network interpolates between opposite phases of consecutive master stages and injects the midpoints into the slave ring, so that the slave's crossings fall halfway between the master's and the sampled edges per period double from 14 to 28. Each stage of both rings is level-shifted and sampled by two flip-flops and an XOR, and the logic sums the fourteen toggle bits of every clock into a count of 0 to 14.

```
            vdda                         vdda                    vddd
             |                            |                       |
 vin --[1k]--+--> vtoi --iring_m--> master ring --x,y[6:0]--+--> 7 samplers --+
 ibias ----->|          \                 |                 |                 +--> toggle[13:0] --> haviq_dsp --> count[3:0]
 en -------->|           iring_s--> slave ring --x,y[6:0]---+--> 7 samplers --+
                                          ^                            ^
                          interp (28 res_high_po, 14 paired strings)   clk (400 MHz, clkbuf_16)
```

The technique follows L. M. Alvero-González, L. Hernández and E. Gutiérrez, "Resolution enhancement of VCO-based ADCs by passive interpolation and phase injection" (DCIS 2019), sections II and III. The two-flip-flop and XOR differentiator follows Madhulika, "Design of multi-bit multi-phase VCO-based ADC", section 2.2.

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists and the co-simulation, then runs `signoff run signoff/haviq.toml` whole |
| `make test` | builds everything, runs the unit tests (`make unit`), prints `signoff/pending` and runs `signoff run signoff/haviq.toml` whole |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

The project needs the tool `signoff`, the machine's sign-off command, which judges every row of the specification at the corners and with the mismatch samples that `signoff/haviq.limits.toml` sets. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. Other tools used as installed: xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`.

## Layout of the sources

| Path | Content |
|---|---|
| `cells/` | xschem leaf cells: vtoi, ring_stage, interp, lvlshift |
| `spice/` | hand-written levels: ring, core, ring_wires, sampler, samplers, haviq |
| `rtl/haviq_dsp.sv` | summation logic (registered popcount of the toggles) |
| `benches/` | ngspice decks, their Tcl measurement scripts, bench-only loads and the d_cosim wrapper |
| `scripts/measure.tcl` | measurement procedures shared by the bench scripts |
| `tests/` | unit tests of the measurement scripts and the logic, planted faults, test inputs |
| `signoff/` | sign-off configuration, the copy of the locked limits, the list of open items |
| `doc/` | design review and design notes |

## Bench CPU time

BENCH_TIMES
