Drawn front end
===============

Quench and reset are drawn by ``layout/draw.py`` with gdstk. Each transistor and MIM is
a variant of the kit's KLayout PCells (library SG13_dev), generated one at a time by
``layout/pcells.py`` in ``klayout -zz`` and then placed, wired and labelled at
coordinates written in the script. ``make layout`` writes ``build/layout/CELL.gds``;
no GDS is committed. The sense is not drawn yet.

.. image:: frontend_layout.png

Floorplan
---------

Every block has the same plan. The PMOS are placed in a row with their actives upward
and their sources on an ntap1 strip above them, which is both the well tie and the
supply rail (VDDH, or VDDL over the lv PMOS of the reset). The NMOS are placed in a
mirrored row below, with their sources run down to the substrate ring. Gates are
contacted on a poly bar that runs on the side facing the channel between the rows.
Each other terminal goes into the channel on its own line (Metal2 from the PMOS row,
Metal4 from the NMOS row) and lands on the Metal3 track of its net. Nets whose spans
do not overlap share a track; the script refuses a track where they do. A net's PMOS
and NMOS are placed in the same column, so most tracks are a few micrometres long.

The hv devices of each block sit in one thick-oxide region, which a p+ substrate ring
encloses. In the reset a tie bar across the ring separates the lv section (delay line
and edge NORs) from the hv section, so the hv devices have a guarded region of their
own. The ring and the bar are the substrate ties, and every N+ area lies within a few
micrometres of them. The MIMs of the reset's hold driver are placed at the end of the
NMOS row, with their plates taken to the tracks on Metal4.

The cathode is the first track under the PMOS row, so it crosses no other track.
Its wiring inside the blocks is 4.7 fF in the reset and 1.7 fF in the quench (Magic
extraction, ``signoff extract signoff/frontend.toml``), 6.4 fF together against the
8 fF estimate of the cathode wire.

Ports are labelled in upper case on their Metal3 track, the supplies on their rail
and VSS on the ring.

Results
-------

All results are from the extracted layout of quench and reset with the sense on its
schematic, since the sense is not drawn yet.

=================================================  ==========  =========  =========
Check or figure (run)                              quench      reset      limit
=================================================  ==========  =========  =========
KLayout DRC, kit deck (``signoff run --only drc``)  0 errors    0 errors   0
LVS, Magic and netgen (``--only lvs``)             match       match      match
LVS, kit's KLayout deck (``make klayout-lvs``)     match       match      match
Wiring capacitance (``--only pex``)                14.5 fF     95.1 fF
Area (``--only lvs``)                              324 um2     1819 um2
LU.b and wide-line spacing (``make rules``)        0           0          0
=================================================  ==========  =========  =========

The locked rows on the extracted quench and reset, from one ``signoff sim`` at each
corner (``frontend`` bench of signoff/tinquell.toml, which still takes an ideal
replica current and reset command; quench time also from the whole-channel
``frontend`` bench of signoff/frontend.toml):

===============================  ======  ======  ======  =======
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  =======
quench_time, tinquell (ns)       0.749   0.899   0.710   2.5
reset_time, tinquell (ns)        1.586   1.969   1.422   3.0
quench_time, frontend (ns)       0.843   1.166   0.762   2.5
RST to RST_H rise (ns)           0.937   1.245   0.802
RST to RST_H fall (ns)           1.155   1.434   1.051
===============================  ======  ======  ======  =======

On the schematic at tt the same bench gave 0.735 ns of quench and 1.396 ns of reset,
with 0.730 and 0.792 ns from RST to RST_H. The current-limited pull-ups of the reset
latch see most of the extracted wiring, which is why its edges slow most.

KLayout LVS
-----------

The specification names KLayout LVS, while signoff matches with Magic and netgen, so
``make klayout-lvs`` runs the kit's deck (``run_lvs.py`` under ``$PYTHON_EXE``) once on
each drawn block. The deck cannot read ``spice/CELL.spice`` as it is. With the
schematic as given it stopped with "Pin count mismatch between circuit definition and
circuit call: 13 expected, got 12", because it reads the inline ``$`` comments as
nodes. With the comments removed it ran and printed "Comparison mode: FAIL (netlists
do not match)", because it extracts each ntap1 as a device (``R$10 VDDH $13 ntap1``)
between the supply and the well, which the schematic joins directly.
``layout/klayout_lvs.py`` therefore compares against a copy in
``build/klayout_lvs/CELL.cdl`` that drops the comments, writes transistors as M lines
and MIMs as C lines, puts each PMOS bulk on its well and adds the ntap1 of each drawn
rail. Against that copy both blocks print "Comparison mode: PASS (netlists match)".
