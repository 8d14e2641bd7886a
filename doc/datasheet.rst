Haviq datasheet
===============

Haviq is an open-loop ring-VCO ADC for a SKY130 power-management chip. It converts a buck converter's current-sense voltage (0.7 V to 1.1 V, single-ended) into a count of 0 to 14 at 400 MS/s and a 10-bit word at 50 MS/s. A source-degenerated V-to-I converter starves two identical seven-stage differential rings with equal currents. A resistive network interpolates between opposite phases of consecutive master stages and injects the midpoints into the slave ring, so that 28 edges a period are sampled instead of 14 (L. M. Alvero-González, L. Hernández and E. Gutiérrez, "Resolution enhancement of VCO-based ADCs by passive interpolation and phase injection", sections II and III). Each stage of both rings is level-shifted and sampled by two flip-flops and an XOR (Madhulika, "Design of multi-bit multi-phase VCO-based ADC", section 2.2). The logic sums the fourteen toggle bits of each clock and decimates by 8 with a sinc-squared filter.

Every figure below names the run that made it. Figures come from one of three sources, and each table says which: transistors (the V-to-I converter, the level shifters and the samplers from their schematics, the core from its extracted layout), the real-number model (whose parameters the model bench fits at that corner from transistor runs), or the routed logic. Note that signoff's own table and ``values.csv`` label every transistor figure of ``signoff/haviq.toml`` "schematic", because that configuration is of kind models; the ``cells.spice`` of each run folder shows what was simulated, and there the core is its extracted netlist (the extractor's capacitors), while the V-to-I converter, the level shifters and the samplers are their schematics with estimated wire loads.

Ports
-----

===============  =========  ==================================  ================================================================
Port             Direction  Range                               Function
===============  =========  ==================================  ================================================================
vdda             supply     1.71 V to 1.89 V                    V-to-I converter and both rings
vdds             supply     as vdda                             level shifters; joins vdda on the chip
vddd             supply     as vdda                             samplers' flip-flops and XOR gates, and the logic
vddc             supply     as vddd                             samplers' clock buffer; joins vddd on the chip
vss              ground     0 V                                 common ground and substrate
vin              input      0.7 V to 1.1 V, safe 0 V to vdda    current-sense voltage, through the sensing network's 1 kohm
ibias            input      10 uA into the pin                  reference of the ring floors and the over-range clamp
en               input      0 or vdda                           enable; low holds both rings at stage 0
clk              input      400 MHz, 0 to vddd                  sample clock
toggle[13:0]     output     0 or vddd                           one toggle bit per sampled phase and clock, to the logic
rst_n            input      0 or vddd                           logic reset, asynchronous assert, synchronous release
count[3:0]       output     0 to 14                             registered sum of the toggle bits, 400 MS/s
dout[9:0]        output     0 to 896                            sinc-squared by 8, 50 MS/s
dvalid           output     one clk in eight                    dout is new
===============  =========  ==================================  ================================================================

Operating range
---------------

The supply runs from 1.71 V to 1.89 V and the temperature from -40 C to 125 C. The three corners of sign-off are tt (tt, 1.8 V, 25 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 125 C, resistors and capacitors low). The six crossings of process, supply, temperature and passives that no sign-off corner holds are run outside CI (table below).

Rows of the specification
-------------------------

Run I is the sign-off run of ``.ci/run`` on a clean clone of commit 49f31df (29 minutes on eight cores; SIGNOFF OPEN for signoff/haviq.toml with power, sqnr_gain and the fault half_slave_mirror open, all in signoff/pending, and SIGNOFF PASS for signoff/core.toml). The table is generated from that run's ``spec/values.csv`` by ``scripts/datasheet_tables.tcl`` (``doc/datasheet_tables.rst``, not edited by hand). Every transistor figure there simulates the drawn core from its extracted layout, with the V-to-I converter, the level shifters and the samplers from their schematics; the model rows come from the model bench's fits at each corner; the logic rows from the flow and logic benches, which run once. Linearity is the deviation from the least-squares line through the nine levels, % of span: the tuning bench holds vin at nine DC levels from 0.70 V to 1.10 V and gives the largest distance of a level's frequency from the least-squares line through the nine, in % of the span (the frequency at 1.10 V less that at 0.70 V).

.. include:: datasheet_tables.rst

The drawn core's own row (``signoff/core.toml``, same run I): the interpolated edge on the extracted core with vin at 1.1 V is 1.052 % at tt, 1.154 % at ss_cold and 0.878 % at ff_hot against at most 5 %; DRC (KLayout deck and Magic) and LVS pass, and the layout fault is caught by LVS.

Two rows of the specification are missed and listed in signoff/pending: power at tt (1.882 mW against 1.8 mW, open after four recorded attempts; design notes, Power, fourth attempt, and Late toggles at ss_cold for the clock buffer that added 0.049 mW since) and the SQNR gain (4.22 dB at tt and 4.01 dB at ss_cold over nine tones against 4.5 dB; the locked limits mark it out of reach after three recorded attempts, with 4.43 dB at ss_cold as its best figure; design notes, SQNR gain below its limit at ss_cold and the entries after it). The mismatch bench runs at vin = 1.25 V, whose nominal sample gives 125.12 MHz at tt (row mismatch_frequency, 125 MHz +/- 2 %). The SNDR fails at 1.89 V with cold or room temperature (below, Supply and temperature crossings of the SNDR). The crossings are below.

Power
-----

Power and toggle timing are given with each toggle output loaded by 12 fF, an estimate of the logic's input flip-flop and its wire, the load that the converter, sampler-timing and late-toggle runs put on every toggle. Power at tt at the converter bench's three levels, vin at 1.1 V the worst, each part on a supply of its own (converter bench at tt, run I):

===================================  ========  ========  ========
Part                                 0.7 V     0.9 V     1.1 V
===================================  ========  ========  ========
V-to-I converter and both rings      0.236 mW  0.411 mW  0.631 mW
level shifters (14)                  0.037 mW  0.095 mW  0.154 mW
flip-flops (28) with XOR gates (14)  0.578 mW  0.754 mW  0.927 mW
clock buffer (clkbuf_8)              0.170 mW  0.170 mW  0.170 mW
total                                1.021 mW  1.431 mW  1.882 mW
===================================  ========  ========  ========

The specification holds power at tt only. At the other corners of the same run, with vin at 1.1 V, the total is 1.568 mW at ss_cold (1.71 V, -40 C) and 2.244 mW at ff_hot (1.89 V, 125 C), of which the V-to-I converter and rings take 0.497 and 0.786 mW, the level shifters 0.129 and 0.212 mW, the flip-flops with XOR gates 0.793 and 1.051 mW, and the clock buffer 0.149 and 0.195 mW.

The mean over the three levels at tt is 1.445 mW. The logic is not in these figures. The clock buffer adds 198 ps of latency from the clk pin to the flip-flops at tt (converter bench, run I), which the logic's input delay carries (270 ps at ss_cold and 174 ps at ff_hot, with a clock slew of 0.20 ns at ss_cold; ``make sampler-timing``). The logic takes a toggle until 2556.2 ps after the clock pin edge (``make toggle-deadline``); at ss_cold the toggle is wrong there for 41 ppm of ring edges, those that land about a first flip-flop's capture boundary within widths of 0.012 ps for rising and 0.195 ps for falling data, and for none at tt and ff_hot (row late_toggles, run I). The model carries them into the SNDR.

Area
----

====================================  ==========  =====================================================================
Part                                  Area (um2)  Source
====================================  ==========  =====================================================================
core (both rings, interpolation)      3273.5      drawn layout (signoff run signoff/core.toml, core.area_um2)
logic (haviq_dsp)                     6984        placed and routed by the flow bench (flow.area_um2, run I)
samplers                              697         estimate: 28 dfxtp_1, 14 xor2_1 and a clkbuf_8 at the kit cells' own areas
                                                  (20.02, 8.76 and 13.76 um2), no wiring
level shifters (14)                   350         estimate: about 25 um2 each for 3.4 um2 of gate area, not drawn
V-to-I converter                      11000       estimate: 7431 um2 of device area (W x L, dominated by the filter capacitors
                                                  and the long resistors) times 1.5 for spacing, not drawn
====================================  ==========  =====================================================================

The converter's filter capacitors (about 4400 um2 of MOS and MIM capacitance) set most of the undrawn area.

Start-up
--------

After en rises with the supply up, both rings oscillate with the slave inside the edge row within 75.4 ns at tt, 80.2 ns at ss_cold and 61.4 ns at ff_hot (startup bench, run I). The V-to-I converter's replica, reference and filters are always biased, so enable does not wait for them.

After power-up the replica current reaches the input branch through a 2.4 Mohm and 11.6 pF filter, and the ring current settles within 0.1 % of its final value after 180.9 us at tt, 159.9 us at ss_cold and 175.5 us at ff_hot (vdda ramped from 0 V in 1 us, vin at 0.9 V, the rings stood in by their supply voltage; ``signoff sim datasheet/datasheet.toml powerup`` at each corner, ``make datasheet-runs`` on commit 327a463). Counts are not valid before then.

Supply sensitivity
------------------

The divider that sets vref hangs from vdda, while vin does not, so the count follows the supply. At tt and vin = 0.9 V the ring runs 66.7 MHz with vdd at 1.71 V and 58.2 MHz at 1.89 V, about -47 MHz/V, which is 61 % of full scale per volt (the span is 76.8 MHz at 1.71 V and 77.2 MHz at 1.89 V; ``signoff sim datasheet/datasheet.toml tuning --corner tt --at vdd=1.71,1.89``, ``make datasheet-runs`` on commit 327a463). Linearity at tt is 0.82 % at 1.71 V, above the 0.5 % that the specification sets at its corners, and 0.30 % at 1.89 V; before the fourth power attempt it was 0.49 % and 0.38 % (circuit of commit 52cda38). The miss is listed in signoff/pending with the crossings. The specification sets no supply rejection; a slow supply change of 1 mV moves the count by about 0.06 % of full scale.

Crossings
---------

Each block's shortest bench ran once at the six crossings of process, supply, temperature and passives that no sign-off corner holds (``make crossings`` on commit 82aa344, whose circuit is that of commit 52cda38, before the estimated wire loads of the level shifter and the V-to-I converter and the fourth power attempt; the crossings have not been rerun since). On the present circuit the tuning bench at ss_cold with vdd at 1.89 V, which run H makes for the row min_pulse_high_supply, gives a linearity of 0.79 %. Misses are listed in signoff/pending with their analysis. The edges bench gave no figure at ss_cold_1v89, where its 230 ns window at vin = 0.7 V holds only 3.4 periods of the 15 MHz ring.

.. include:: crossings.md
   :literal:

Supply and temperature crossings of the SNDR
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The model bench ran once at each supply end and temperature end for tt, ss and ff, each with its own passives (``make crossings-supply`` on commit aa05847, the circuit of commit f02ce3c, with the samplers' clkbuf_2 and before the model carried late toggles; not rerun since). The SNDR fails the specification's 44 dB at 1.89 V with tt at -40 C (42.05 dB) and 25 C (42.52 dB) and with ff at -40 C (41.00 dB), and ss at 1.89 V and -40 C sits on the limit (44.00 dB). At those conditions the tuning curve bends inside the -6 dBFS tone's range, because the knee reference is a tap of vdda (design notes, SNDR at the high supply). The miss is listed in signoff/pending.

.. include:: crossings_supply.md
   :literal:

Plots
-----

.. figure:: tuning.png

   Tuning curve at the three corners on the extracted core. Drawn by ``make plots`` (doc/plots.py) from the sign-off run named in its title.

.. figure:: model_spectrum.png

   The model's count spectrum, -6 dBFS tone near 1 MHz, 16384 samples, at the worst corner among the model runs of the folder it was drawn from; its title names the corner and the run. Drawn by doc/plots.py from the model bench's record (``make plots`` takes it from a whole sign-off run).

.. figure:: gain_shift.png

   The model's SQNR gain over nine tones near 1 MHz, noise and nonlinearity off, against a shift of each corner's fitted tuning curve; 0 is the curve as built, and the dashed line is the 4.5 dB limit. Drawn by ``make gain-shift`` (scripts/gain_shift.tcl, doc/plots.py) from the model parameters of the run named in its title.

.. figure:: core_layout.png

   The core as drawn (``make core-image``).
