Core layout
===========

The core (master ring, slave ring and interpolation network, subcircuit ``core`` of ``spice/core.spice``) is drawn by one Magic Tcl script, ``layout/core.tcl``. It places the kit's devices with Magic's sky130 device generators and writes every wire out along a fixed row structure, without a router. ``make layout`` runs it and writes ``build/layout/core.gds`` together with the schematic netlist ``build/netlist/core.spice`` that LVS and the benches read.

.. figure:: core_layout.png

   The core as drawn, master row on top. The picture is made from ``build/layout/core.gds`` by ``make core-image`` (``layout/core_image.py``, KLayout with the kit's layer colours).

Floor plan
----------

The two rings run as parallel rows of nine columns at a pitch of 8.4 um: a dummy stage, the seven stages in folded order (0, 6, 1, 5, 2, 4, 3), and a second dummy stage. Every stage-to-stage link and every string then spans at most two pitches. The slave row is the master row mirrored about the axis of the channel between them, and the same row cell is used for both, so the two rings are identical by construction. Each row has its own n-well on its own supply rail (vring_m, vring_s, metal 1, 0.55 um wide) along its outer edge, and a vss rail (metal 1, 0.45 um wide) with a substrate tap along its channel side. The two vss rails are joined by metal 1 at both ends of the core.

Inside a stage the four inverters stand in four columns, main inverter (inp to outp), auxiliary inverter (outn to outp), auxiliary inverter (outp to outn) and main inverter (inn to outn), pfets toward the outer edge and nfets toward the channel. The stage is mirror-symmetric about its centre line. The ring devices carry no metal on their diffusion contacts. Gates are joined on local interconnect, and the two drains of each output are joined on local interconnect at the nfet side and at the pfet side, in the gap between their two columns. The cross-coupled gates reach the opposite output through two metal 1 bars, one near each gate row, 0.77 um apart. The sources of the main devices reach their rails on local interconnect (pfets) and metal 1 (nfets), and the longer source runs of the auxiliary devices are doubled on metal 1.

Each output leaves on a metal 2 riser in the gap between its drain columns. The riser joins both drain straps and the bar, runs to the pin at the row's outer edge, and at 1.6 um from the channel edge steps aside over its string resistor to reach the string head and its track. Each input enters at a second gate contact on the channel side of the main nfet, so its riser runs only from there into the channel.

Ring node k joins the outputs of stage k to the inputs of stage k+1 on one metal 3 track (0.3 um wide), drawn only as long as the link: 7.4 um to 18.6 um. The tracks lie on rows 0.7 um apart, three between the input contacts and the top of the string heads and four below the heads, over the resistor bodies, where a track crosses only the risers that reach deeper still. The node phase advances by 180° + 180°/7 per stage, so x(k) runs close in phase to y(k-1) and y(k+1). Tracks on neighbouring rows carry nodes at most 51° apart in phase, and nodes further apart, complements included, keep at least one empty row between them.

Interpolation strings
---------------------

The channel under each stage column holds six res_high_po resistors (W = 0.69 um, L = 20 um) at a pitch of 1.4 um. They serve the tap between that stage and the one before it: a dummy, the xs string's upper resistor, the ys string's upper resistor, the xs string's lower resistor, the ys string's lower resistor, and a second dummy. The two strings of a tap are thus interleaved x, y, x, y. The resistor heads carry the generator's local interconnect only, with one contact at the master end under the riser of inp, outp, outn and inn from left to right. At the slave end two metal 1 bars, 1.3 um apart, join the resistors of each string onto the inputs of the slave stage below, and the ys bar reaches its riser through the head of the outer resistor.

A master node carries the ends of two strings and a slave node the midpoint of one, which is two resistor ends as well. Stage 0 of each ring carries the start hold nfet, drawn between the left dummy stage and stage 0, with its drain on x0 through metal 1 and its gate on the hold line, which runs down the channel to the left edge.

Dummies
-------

LVS drops a device whose terminals are all on one net. The dummy stages therefore have every pfet terminal (gate, source and drain) on the row's vring rail, whose n-well is the pfet body, and every nfet terminal on vss. Their devices keep the generator's metal on the diffusion contacts. Both ends of every dummy resistor are tied to the vss rails on local interconnect, and the body of the resistor is the substrate, which the rails tap.

Ports
-----

Every port is labelled on metal in the top cell.

========================  =======  ===================================================================
Port                      Layer    Place
========================  =======  ===================================================================
xm0 to xm6, ym0 to ym6    metal 2  outer (top) edge of the master row, on each stage's output risers
xs0 to xs6, ys0 to ys6    metal 2  outer (bottom) edge of the slave row, on each stage's output risers
vring_m                   metal 1  master supply rail, left edge (the rail spans the full width)
vring_s                   metal 1  slave supply rail, left edge (the rail spans the full width)
vss                       metal 1  vss strap at the left edge (both rows' vss rails span the width)
hold                      metal 2  left edge, middle of the channel
========================  =======  ===================================================================

Checks
------

``signoff/core.toml`` holds the drawn core alone (kind analog, the three corners of the specification) and gives its DRC, LVS, capacitance-only extraction and the edge row on the extracted core. ``signoff extract signoff/core.toml core`` writes the extracted netlist to ``build/extracted/core.spice``. The figures below are from ``signoff run signoff/core.toml -j 2`` on commit eeeaf7d.

============================================  ===============================================
Check                                         Result
============================================  ===============================================
DRC, kit KLayout deck and Magic's full rules  no violation
LVS (netgen)                                  142 devices and 32 ports match, dummies dropped
Area (core.area_um2)                          3273.5 um² (75.6 um by 43.3 um)
Wiring capacitance (core.wiring_fF)           264.5 fF
============================================  ===============================================

Node capacitance
----------------

The extracted wiring per ring node, from ``signoff extract signoff/core.toml core`` on commit eeeaf7d, summed over every capacitor on the node, with the share between the node and its complement:

=====  =======  =======  =======  =======  ============  ============
Stage  xm (fF)  ym (fF)  xs (fF)  ys (fF)  xm-ym (fF)    xs-ys (fF)
=====  =======  =======  =======  =======  ============  ============
0      8.58     8.63     8.99     9.17     0.98          1.41
1      7.57     8.09     7.95     8.64     1.02          1.47
2      8.25     8.28     8.85     8.57     0.94          1.39
3      7.37     6.64     7.83     7.24     1.10          1.52
4      8.60     7.65     9.25     8.13     0.93          1.38
5      8.05     8.26     8.47     8.82     0.94          1.43
6      7.13     6.85     7.70     7.16     1.01          1.47
=====  =======  =======  =======  =======  ============  ============

Of this, 2.5 fF to 3.8 fF goes to vss and 1.1 fF to 1.3 fF to the ring's own supply. The nodes of stages 3 and 6, whose links span one pitch, carry about 1 fF less than the others. The slave nodes carry about 0.5 fF more than the master nodes, from the two bars that join each string's midpoint and from the string ends, which at the slave end all stand beside their complement.

Much of this is set by the kit's devices. One res_high_po from the generator, extracted alone by Magic in the same extraction style, carries 0.49 fF from each head to the substrate, and every node carries two heads. The stage cell of commit eeeaf7d extracted alone the same way carries 2.4 fF on its outp node (drain contacts and joins, the bar, the aux gate and the pin riser) and 0.9 fF on its inp gate (three gate contacts and the input contact), 0.6 fF of it between outp and outn.

Ring frequency
--------------

``signoff sim signoff/core.toml core_edges --corner tt`` at vin 1.1 V (the V-to-I converter and level shifters as schematics), with the ring frequency counted on dm0 between 150 ns and 230 ns:

=========================================  ==========  =============================
Core                                       f (MHz)     Run
=========================================  ==========  =============================
schematic (``--schematic``)                124.8       commit eeeaf7d
extracted, this layout                     97.7        commit eeeaf7d
extracted, first drawn core                84.2        commit 5ceb3ed
=========================================  ==========  =============================

The extracted core runs at 0.783 of the schematic's frequency, against 0.674 for the first drawn core.

The edge row on the extracted core (core_edges.error_pct, at most 5 %) and its figures at the three corners are in the README's results table.

The planted layout fault ``tests/faults/uninterleaved_strings.patch`` joins neighbouring resistors at the slave end, as if the strings were not interleaved, so that each slave node hangs between two master nodes of the same polarity. DRC still passes and LVS fails.
