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

In the sense, the four sense units (XMS1, the stacked keeper XMKS1 and XMKS2, and
XMS2), the two replica units, the zero switches and the first output inverter sit
between the two halves of the zero replica (16 fingers each, which LVS merges into
XMZERO), with a dummy PMOS at each end of the row. The replicas are placed nearly
symmetric about the sense units. SG and the replica bias IREP do not enter the channel.
Each runs on its own Metal3 line over the PMOS row, so the switching tracks (DET_H,
DETB_H, RST_H, CLR and the rest) never run beside them. The SG line is 14 um long. The sink bias VBN runs
between VDDH and the channel edge, away from CLR. The coupling MIM's SG plate is reached
from the NMOS row, and its cathode plate is joined to XMCN's gate under the tracks, so
the cathode crosses the channel once. Where two neighbouring strips share a net that
nothing else needs (KEEP, SXC, the zero sink's source), they are joined on Metal1
beside the devices, and the drains of the zero sink are joined on Metal2 before one
line goes up to the zero node.

In the reset, the lv delay line and pulse gates sit left of the tie bar, and the hv part
runs from the latch inputs through the latch, the supply clear and the drivers to the
reset and hold PMOS at the right end, with the two hold-delay MIMs under them. The latch
inputs SETB and RESB share one track, which runs between the VSS and VDDL tracks, so no
switching net runs beside them. In the first drawing RESB ran between SETB and Q, and Q
kicked it above VDDH on every set edge (doc/failures/reset-latch-input-slip.rst). The
reset PMOS recharges the cathode with peaks of about 5.9 mA, so its drains do not enter
the channel. Each drain strip goes up on a 0.4 um Metal2 line with two Via1 and two Via2
to a 0.6 um Metal3 line over the PMOS row, which also takes the hold PMOS drain and
carries the CATH label. The process specification allows about 0.6 mA a line of 0.2 to
0.3 um and 0.4 mA a via (section 2.15), and the average current at the highest count
rate is about 0.5 mA over four strips.

Ports are labelled in upper case on their Metal3 track or line, the supplies on their
rail and VSS on the ring.

Results
-------

Every figure in this section is from the extracted layout of quench, sense and reset
(Magic, capacitance only) with ramp, mirror and control on their schematics.

===================================================  ==========  =========  =========  =====
Check or figure (run)                                quench      sense      reset      limit
===================================================  ==========  =========  =========  =====
KLayout DRC, kit deck (``signoff run --only drc``)   0 errors    0 errors   0 errors   0
LVS, Magic and netgen (``--only lvs``)               match       match      match      match
LVS, kit's KLayout deck (``make klayout-lvs``)       match       match      match      match
Wiring capacitance (``--only pex``)                  14.7 fF     132.5 fF   137.8 fF
Cathode wiring (``signoff extract``)                 1.5 fF      5.8 fF     4.8 fF
Area (``--only lvs``)                                376 um2     2523 um2   2289 um2
LU.b and wide-line spacing (``make rules``)          0           0          0          0
===================================================  ==========  =========  =========  =====

The sense's cathode wiring is summed from the capacitors on CATH in the extracted
netlist of the fast ``frontend`` run. The same sum gave 5.2 fF for the sense as first
drawn.

The locked row of signoff/frontend.toml, from one ``signoff sim`` of its ``frontend``
bench (the whole channel, first photon after EN) at each corner, with the sense as
first drawn:

===============================  ======  ======  ======  =======
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  =======
quench_time (ns)                 0.969   1.210   0.889   2.5
===============================  ======  ======  ======  =======

The ``frontend`` bench of signoff/tinquell.toml at each corner (one ``signoff sim``
each), with the rows that it holds, and the trip point of the ``armed`` bench:

===============================  ======  ======  ======  ===========
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  ===========
quench_time (ns)                 0.921   1.169   0.845   2.5
reset_time (ns)                  1.720   2.195   1.514   3.0
RST to RST_H rise (ns)           1.054   1.446   0.881
RST to RST_H fall (ns)           1.170   1.468   1.045
trip_point (mV)                  468.1   456.4   498.4   300 to 500
release_point (mV)               106.8   105.1   103.0   100 to 200
zero_error (mV)                  15.9    19.1    15.6    30
hv_stress (V)                    3.336   3.038   3.637   3.6
hv_stress_rail (mV)              36.2    37.7    36.8    50
supply_step (pulses)             0       0       0       0
supply_step_photon (pulses)      1       1       1       1
trip_point_armed (mV)            451.1   431.7   466.4   300 to 500
===============================  ======  ======  ======  ===========

The armed row is from the run before the reset was redrawn. Rerun on the present
drawing it gives 448.6, 433.8 and 518.8 mV, over its band at fast
(doc/failures/reset-armed-trip.rst). The other figures are from the reset as now drawn, with its keepers,
the hold released by DETB_H and the supply clear.

On the schematic the same bench gave a trip point of 441.4, 430.9 and 463.2 mV and a
release point of 125.6, 121.6 and 123.2 mV at tt, slow and fast, 0.824 ns of quench and
1.469 ns of reset at tt, and 3.644 V of stress (on XMHOLD) at fast. Its zero error is
39.1, 37.3 and 38.7 mV, over the 30 mV of the row, which the extracted blocks meet. The
wiring
of the sense node SX slows the stage at the 77 mV/ns of the trip-point pull, and the
wiring on SG lowers the coupled share of the cathode step. With the sense as first
drawn (70 fF coupling MIM, one keeper unit) the trip point was 473.2, 459.4 and
504.7 mV and the release point 98.1, 97.2 and 94.6 mV at tt, slow and fast. The
stacked keeper, the 121 fF coupling MIM and the wider XMI1N bring both into their
bands, with little margin at fast. At fast the worst sustained stress was on the reset's
XMQBP1 (QB to RESB, 3.708 V) before the latch inputs got keepers and shielded tracks,
and it is now on the sense's clear node (XMZCLR, 3.637 V), still over 3.6 V. The
coupling between Q and RESB in the extracted reset fell from 3.65 to 0.28 fF. The figures of the
channel and power benches below come from the sense as first drawn. The channel bench
at tt and slow with quench and reset extracted (before the sense was drawn) gave a dead
time of 3.36 and 4.77 ns, a quench margin of 2.11 and 3.18 ns, and no failure among 19
and 20 reset-window points. With all three blocks extracted the channel bench
at tt gave a dead time of 3.59 ns, a quench margin of 2.21 ns and no failure among 25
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
