Drawn front end
===============

Quench, sense and reset are drawn by ``layout/draw.py`` with gdstk. Each transistor and
MIM is a variant of the kit's KLayout PCells (library SG13_dev), generated one at a time
by ``layout/pcells.py`` in ``klayout -zz`` and then placed, wired and labelled at
coordinates written in the script. ``make layout`` writes ``build/layout/CELL.gds``; no
GDS is committed. Ramp, mirror and control stay schematic.

.. image:: frontend_layout.png

Floorplan
---------

Every block has the same plan. The PMOS are placed in a row with their actives upward
and their sources on an ntap1 strip above them, which is both the well tie and the
supply rail (VDDH, or VDDL over the lv PMOS). The NMOS are placed in a mirrored row
below, with their sources run down to the substrate ring. Gates are contacted on a poly
bar on the side that faces the channel between the rows. Each other terminal goes into
the channel on its own line (Metal2 from the PMOS row, Metal4 from the NMOS row) and
lands on the Metal3 track of its net. Nets whose spans do not overlap share a track, and
the script refuses a track where they do. A net's PMOS and NMOS are placed in the same
column where the circuit allows, so most tracks are a few micrometres long.

The hv devices of each block sit in one thick-oxide region inside a p+ substrate ring.
In the reset and the sense a tie bar across the ring separates the lv devices from the
hv region, so the hv devices have a guarded region of their own. The ring and the bars
are the substrate ties, and every N+ area lies within a few micrometres of them. The
MIMs are placed in the NMOS row, with their plates taken to the tracks on Metal4.

In the sense, the three sense units (XMS1, XMKS, XMS2), the two replica units, the
zero switches and the first output inverter sit between the two halves of the zero
replica (16 fingers each, which LVS merges into XMZERO), with a dummy PMOS at each end
of the row. The replicas are placed symmetric about the sense units. SG and the replica
bias IREP do not enter the channel. Each runs on its own Metal3 line over the PMOS row,
so the switching tracks (DET_H, DETB_H, RST_H, CLR and the rest) never run beside them.
The SG line is 11 um long and SG carries 6.4 fF of wiring. The sink bias VBN runs
between VDDH and the channel edge, away from CLR. The coupling MIM's SG plate is reached
from the NMOS row, and its cathode plate is joined to XMCN's gate under the tracks, so
the cathode crosses the channel once. Where two neighbouring strips share a net that
nothing else needs (KEEP, SXC, the zero sink's source), they are joined on Metal1
beside the devices, and the drains of the zero sink are joined on Metal2 before one
line goes up to the zero node.

Ports are labelled in upper case on their Metal3 track or line, the supplies on their
rail and VSS on the ring.

Results
-------

Every figure in this section is from the extracted layout of quench, sense and reset
(Magic, capacitance only) with ramp, mirror and control on their schematics.

=================================================  ==========  =========  =========  =====
Check or figure (run)                              quench      sense      reset      limit
=================================================  ==========  =========  =========  =====
KLayout DRC, kit deck (``signoff run --only drc``)  0 errors    0 errors   0 errors   0
LVS, Magic and netgen (``--only lvs``)             match       match      match      match
LVS, kit's KLayout deck (``make klayout-lvs``)     match       match      match      match
Wiring capacitance (``--only pex``)                14.7 fF     125.5 fF   95.1 fF
Cathode wiring (``signoff extract``)               1.5 fF      5.2 fF     4.7 fF
Area (``--only lvs``)                              376 um2     2244 um2   1819 um2
LU.b and wide-line spacing (``make rules``)        0           0          0          0
=================================================  ==========  =========  =========  =====

The locked row of signoff/frontend.toml, from one ``signoff sim`` of its ``frontend``
bench (the whole channel, first photon after EN) at each corner:

===============================  ======  ======  ======  =======
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  =======
quench_time (ns)                 0.969   1.210   0.889   2.5
===============================  ======  ======  ======  =======

The ``frontend`` bench of signoff/tinquell.toml at each corner (one ``signoff sim``
each), with the rows that it holds:

===============================  ======  ======  ======  ===========
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  ===========
quench_time (ns)                 0.968   1.210   0.889   2.5
reset_time (ns)                  1.671   2.090   1.486   3.0
RST to RST_H rise (ns)           1.002   1.339   0.851
RST to RST_H fall (ns)           1.160   1.417   1.054
trip_point (mV)                  473.2   459.4   504.7   300 to 500
release_point (mV)               98.1    97.2    94.6    100 to 200
zero_error (mV)                  8.3     12.0    7.9     30
hv_stress (V)                    3.398   3.090   3.709   3.6
supply_step (pulses)             0       0       0       0
===============================  ======  ======  ======  ===========

On the schematic the same bench gave 0.837 ns of quench, 1.665 ns of reset, a trip
point of 425.1 mV and a release point of 113.4 mV at tt, and 448.8 mV, 113.2 mV and
3.644 V of stress (on XMHOLD) at fast. The wiring of the sense node SX (6.3 fF) slows
the stage at the 77 mV/ns of the trip-point pull, and the wiring on SG lowers the
coupled share of the cathode step, so the trip point rises by about 50 mV and the
release point falls by about 15 mV. The release point then misses its band by 2 to 6 mV
at every corner, and the trip point passes 500 mV at fast by 4.7 mV. At fast the worst
sustained stress moves to the reset's XMQBP1 (QB to RESB, 3.709 V), over 3.6 V as it is
on the schematic. The channel bench
at tt and slow with quench and reset extracted (before the sense was drawn) gave a dead
time of 3.36 and 4.77 ns, a quench margin of 2.11 and 3.18 ns, and no failure among 19
and 20 reset-window points. With all three blocks extracted the channel bench
at tt gives a dead time of 3.59 ns, a quench margin of 2.21 ns and no failure among 25
reset-window points (a run of 19.8 minutes), and the power bench 103.8 uW over 10
counts (limit 150 uW).

KLayout LVS
-----------

The specification names KLayout LVS, while signoff matches with Magic and netgen, so
``make klayout-lvs`` runs the kit's deck (``run_lvs.py`` under ``$PYTHON_EXE``) once on
each drawn block. The deck cannot read ``spice/CELL.spice`` as it is. With the schematic
as given it stopped with "Pin count mismatch between circuit definition and circuit
call: 13 expected, got 12", because it reads the inline ``$`` comments as nodes. With
the comments removed it ran and printed "Comparison mode: FAIL (netlists do not match)",
because it extracts each ntap1 as a device (``R$10 VDDH $13 ntap1``) between the supply
and the well, which the schematic joins directly, and it keeps the sense's dummy PMOS,
which netgen drops. ``layout/klayout_lvs.py`` therefore compares against a copy in
``build/klayout_lvs/CELL.cdl`` that drops the comments, writes transistors as M lines
and MIMs as C lines, puts each PMOS bulk on its well, and adds the ntap1 of each drawn
rail and the drawn dummies. Against that copy all three blocks print "Comparison mode:
PASS (netlists match)".
