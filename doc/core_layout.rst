Core layout
===========

The core (master ring, slave ring and interpolation network, subcircuit ``core`` of ``spice/core.spice``) is drawn by one Magic Tcl script, ``layout/core.tcl``. It places the kit's devices with Magic's sky130 device generators and writes every wire out along a fixed row structure, without a router. ``make layout`` runs it and writes ``build/layout/core.gds`` together with the schematic netlist ``build/netlist/core.spice`` that LVS and the benches read.

.. figure:: core_layout.png

   The core as drawn, master row on top. The picture is made from ``build/layout/core.gds`` by ``make core-image`` (``layout/core_image.py``, KLayout with the kit's layer colours).

Floor plan
----------

The two rings run as parallel rows of nine columns at a pitch of 8.4 um: a dummy stage, the seven stages in folded order (0, 6, 1, 5, 2, 4, 3), and a second dummy stage. Every stage-to-stage link and every string then spans at most two pitches. The slave row is the master row mirrored about the axis of the channel between them, and the same row cell is used for both, so the two rings are identical by construction. Each row has its own n-well on its own supply rail (vring_m, vring_s) along its outer edge, and a vss rail with a substrate tap along its channel side. The two vss rails are joined by metal 1 at both ends of the core.

Inside a stage the four inverters stand in four columns, main inverter (inp to outp), auxiliary inverter (outn to outp), auxiliary inverter (outp to outn) and main inverter (inn to outn), pfets toward the outer edge and nfets toward the channel. The stage is mirror-symmetric about its centre line. Gates are joined on local interconnect, drains on metal 1, and the cross-coupled gates reach the opposite output through two metal 1 bars between the pfet and nfet rows.

Ring node k joins the outputs of stage k to the inputs of stage k+1 on one pair of metal 3 tracks over the row. Six tracks, 1.45 um apart, carry the fourteen nodes of a ring. Every track is drawn 18.6 um long, the length of the longest, and every metal 2 riser climbs past the top track, so all nodes of a ring carry the same metal whatever the distance between their stages.

Interpolation strings
---------------------

The channel under each stage column holds six res_high_po resistors (W = 0.69 um, L = 20 um) at a pitch of 1.4 um. They serve the tap between that stage and the one before it: a dummy, the xs string's upper resistor, the ys string's upper resistor, the xs string's lower resistor, the ys string's lower resistor, and a second dummy. The two strings of a tap are thus interleaved x, y, x, y. The master end of each resistor rises straight into the master stage above (inp, outp, outn, inn from left to right), and at the slave end two metal 2 bars join the resistors of each string onto the inputs of the slave stage below.

A master node carries the ends of two strings and a slave node the midpoint of one, which is two resistor ends as well. Stage 0 of each ring carries the start hold nfet, drawn between the left dummy stage and stage 0, with its drain on x0 through metal 1 and its gate on the hold line, which runs down the channel to the left edge.

Dummies
-------

LVS drops a device whose terminals are all on one net. The dummy stages therefore have every pfet terminal (gate, source and drain) on the row's vring rail, whose n-well is the pfet body, and every nfet terminal on vss. Both ends of every dummy resistor are tied to the vss rails, and the body of the resistor is the substrate, which the rails tap.

Ports
-----

Every port is labelled on metal in the top cell.

========================  =======  =================================================================
Port                      Layer    Place
========================  =======  =================================================================
xm0 to xm6, ym0 to ym6    metal 2  outer (top) edge of the master row, above each stage's outputs
xs0 to xs6, ys0 to ys6    metal 2  outer (bottom) edge of the slave row, below each stage's outputs
vring_m                   metal 1  master supply rail, left edge (the rail spans the full width)
vring_s                   metal 1  slave supply rail, left edge (the rail spans the full width)
vss                       metal 1  vss strap at the left edge (both rows' vss rails span the width)
hold                      metal 2  left edge, middle of the channel
========================  =======  =================================================================

Checks
------

``signoff/core.toml`` holds the drawn core alone (kind analog, the three corners of the specification) and gives its DRC, LVS and capacitance-only extraction. ``signoff extract signoff/core.toml core`` writes the extracted netlist to ``build/extracted/core.spice``. The configuration has no specification row yet, so a whole run of it fails on the spec check, and it is not part of ``make test``.

============================================  ===============================================
Check                                         Result
============================================  ===============================================
DRC, kit KLayout deck and Magic's full rules  no violation
LVS (netgen)                                  142 devices and 32 ports match, dummies dropped
Area (core.area_um2)                          3273.5 um² (75.6 um by 43.3 um)
Wiring capacitance (core.wiring_fF)           335.7 fF
============================================  ===============================================

The extracted wiring puts 11.0 fF to 12.3 fF on every master node and 11.5 fF to 12.8 fF on every slave node. The slave nodes carry about 0.5 fF more than the master nodes, from the metal 2 bars that join each string's midpoint. x0 and xs0 carry about 0.6 fF more than the other x nodes, from the hold drain.

The planted layout fault ``tests/faults/uninterleaved_strings.patch`` joins neighbouring resistors at the slave end, as if the strings were not interleaved, so that each slave node hangs between two master nodes of the same polarity. DRC still passes and LVS fails.
