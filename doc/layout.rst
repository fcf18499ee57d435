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

In the sense, the sense units XMS1 and XMS2, the keeper stack (XMKS1, XMKS2 and XMKON,
each 0.3 um wide), the two replica units, the zero switches and the first output
inverter sit between the two halves of the zero replica (16 fingers each, which LVS
merges into XMZERO). A dummy PMOS sits at each end of that row (XMDUM1 and XMDUM2, all
terminals on VDDH), and the schematic contains both. Each device is its own PCell on
its own diffusion. Every single-finger device has its source on its left, while the
zero replica's fingers alternate, and the replicas are placed nearly symmetric about
the sense units. This is not the matching that the sense needs: the sense units, the
replica and the zero replica should be fingers of one diffusion, interdigitated, with
dummy gates at both ends, and that pattern has not been drawn yet. The sink's bias
diode XMBN sits beside the starved NMOS XMN that it mirrors, between it and the zero
sink XMZS.

SG runs on its own Metal3 line over the PMOS row, and the replica bias IREP on another
one above it, so the switching tracks (DET_H, DETB_H, RST_H, CLR and the rest) never
run beside them. The SG line is 14 um long. It does cross IREP once: the gate riser and the
IREP strip of the pseudo-resistor XMPR pass under it on Metal2. The
coupling MIM lies in the NMOS row, so SG must cross the whole channel to reach its
line. The crossing is the plate's own Metal5, and a VSS strip on Metal4, 0.9 um wide
and tied to the VSS track, lies under it wherever it crosses a track. SG therefore
sees VSS, and not ZERO, CLR, VDDH or VBN, on its way across. The sink bias VBN runs
between VDDH and the channel edge, away from CLR. The coupling MIM's cathode plate is
joined to XMCN's gate under the tracks, so the cathode crosses the channel once. Where
two neighbouring strips share a net that nothing else needs (KEEP, SXC, the zero
sink's source), they are joined on Metal1 beside the devices, and the drains of the
zero sink are joined on Metal2 before one line goes up to the zero node.

In the reset, the lv delay line and pulse gates sit left of the tie bar, with the level
set's request gate at their left end, and the hv part runs from the level set's
pull-down and the latch inputs through the latch, the supply clear and the drivers to
the reset and hold PMOS at the right end, with the two hold-delay MIMs under them. The
level set's three hv NMOS lie between the tie bar and XMSET, so the nets that cross from
the lv gates to the hv part are 12 um longer than before. In the extracted reset at fast
this added 3.9 fF to SETB, 4.5 fF to Q and 7.3 fF to RESP, and RST to RST_H went from
0.88 to 1.03 ns on the rising edge and from 1.04 to 1.16 ns on the falling one (frontend
bench, ``signoff sim`` at fast, against the same bench on the drawing before the level
set). The latch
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
KLayout antenna deck (``make antenna``)              0 errors    0 errors   0 errors   0
LVS, Magic and netgen (``--only lvs``)               match       match      match      match
LVS, kit's KLayout deck (``make klayout-lvs``)       match       match      match      match
Wiring capacitance (``--only pex``)                  14.7 fF     135.0 fF   180.3 fF
Cathode wiring (``signoff extract``)                 1.5 fF      5.8 fF     4.8 fF
Area (``--only lvs``)                                376 um2     2523 um2   2936 um2
LU.b and wide-line spacing (``make rules``)          0           0          0          0
===================================================  ==========  =========  =========  =====

The wiring and area are from the whole CI run named in the README. ``make antenna`` and
``make klayout-lvs`` were run on the same commit's drawing, outside CI.

The sense's cathode wiring is summed from the capacitors on CATH in the extracted
netlist of the fast ``frontend`` run, before the zero switch was widened, the keeper
narrowed and the SG crossing shielded, and was not summed again. The same sum gave 5.2 fF for the sense as
first drawn.

signoff's DRC runs the kit's main and maximal decks and leaves out the kit's antenna
and density rules. ``make antenna`` runs the kit's antenna deck (``run_drc.py`` with
``--antenna_only``) on each drawn block and fails on any violation, or when the deck
writes no report or its report lists no rule. Density is not checked on the blocks and
is left to the chip's fill. ``make rules`` fails a block whose drawing gives it no N+
area outside a well, no substrate tie or no metal, since the two rules would then have
checked nothing.

The locked row of signoff/frontend.toml, from one ``signoff sim`` of its ``frontend``
bench (the whole channel, first photon after EN) at each corner, with the sense as
first drawn:

===============================  ======  ======  ======  =======
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  =======
quench_time (ns)                 0.969   1.210   0.889   2.5
===============================  ======  ======  ======  =======

The ``frontend`` bench of signoff/tinquell.toml at each corner (one ``signoff sim``
each), with the rows that it holds, the trip point of the ``armed`` bench and the static
thresholds of the ``static`` bench, on commit 87c8713:

===============================  ======  ======  ======  ===========
Figure                           tt      slow    fast    limit
===============================  ======  ======  ======  ===========
quench_time (ns)                 0.892   1.131   0.820   2.5
reset_time (ns)                  1.675   2.093   1.488   3.0
RST to RST_H rise (ns)           1.002   1.340   0.851
RST to RST_H fall (ns)           1.163   1.421   1.056
trip_point (mV)                  463.0   452.7   493.2   300 to 500
release_point (mV)               117.8   116.6   113.5   100 to 200
zero_error (mV)                  14.1    16.6    10.9    30
hv_stress (V)                    3.398   3.090   3.708   3.6
supply_step (pulses)             0       0       0       0
supply_step_photon (pulses)      1       1       1       1
trip_point_armed (mV)            460.6   426.2   468.7   300 to 500
static_trip (mV)                 184.7   180.7   182.6   300 to 500
static_release (mV)              145.9   145.3   140.0   100 to 200
===============================  ======  ======  ======  ===========

The static bench walks the cathode at 0.25 mV/ns with EN low after the arming reset,
so these are the thresholds of the stage, with under 20 mV of lag. The static trip
point is about 180 mV at every corner, well under its band, and the 77 mV/ns trip
point of 450 to 495 mV is mostly the time that the stage takes to slew SX (the three
attempts to move it are recorded in doc/attempts/static-trip-1.rst to -3.rst). The
static release sits near the middle of its band. The release point at 1.5 mV/ns reads
25 to 35 mV of lag below it.

The same benches at the crossings of signoff/crossings.toml (one ``signoff sim
signoff/crossings.toml BENCH --corner CROSSING`` each, same commit):

==================  ======  ======  ======  =======  ======  ======  =======
Crossing            quench  reset   trip    release  zero    static  static
                    (ns)    (ns)    (mV)    (mV)     (mV)    trip    release
==================  ======  ======  ======  =======  ======  ======  =======
ss_cold_high        1.146   1.750   469.3   135.3    20.7    192.1   157.3
ff_hot_high         0.816   1.489   492.5   116.2    16.9    185.0   142.6
ss_cold_low         1.141   2.095   449.2   117.0    13.5    183.5   148.0
ff_hot_low          1.199   1.896   485.6   117.0    17.1    187.9   146.2
ss_cold_hv          0.800   1.955   438.8   100.3    15.4    169.1   132.0
ff_hot_low_vex2     1.174   1.861   486.9   none     73.9    187.9   146.2
ss_cold_low_vex2    1.501   2.052   452.8   127.2    27.7    180.7   145.3
limit               2.5     3.0     300 to  100 to   30      300 to  100 to
                                    500     200              500     200
==================  ======  ======  ======  =======  ======  ======  =======

At ff_hot_low_vex2 the held photon of the frontend bench is never quenched (see the
failure note on the held photon at that crossing), so the release probe finds FIRED
and RST_H high and prints no release point, and the zero error comes from a reset that
the probe's source fights. At ss_cold_hv the release point keeps only 0.3 mV of
margin and at ss_cold_low_vex2 the zero error 2.3 mV.

The two tables above are from the reset before it was redrawn with its latch keepers, the hold
released by DETB_H and the supply clear. The same bench on the redrawn reset with the
sense before its keeper and zero switch changed (commit 0f4237e) gave 0.921, 1.169 and
0.845 ns of quench, 1.720, 2.195 and 1.514 ns of reset, an hv stress of 3.336, 3.038 and
3.637 V and 36.2 to 37.7 mV above VDDH, and the armed bench 448.6, 433.8 and 518.8 mV,
over its band at fast, which the failure note on the armed trip point traces to the
bench's 1 ns step rather than to the drawing. The figures of both changes together come from the whole CI run named in the README.

With the sense before its keeper and zero switch were changed, the same bench on the
schematic gave a trip point of 441.4, 430.9 and 463.2 mV and a release point of 125.6,
121.6 and 123.2 mV at tt, slow and fast, 0.824 ns of quench and
1.469 ns of reset at tt, and 3.644 V of stress (on XMHOLD) at fast. Its zero error is
39.1, 37.3 and 38.7 mV, over the 30 mV of the row, which the extracted blocks meet. The
wiring
of the sense node SX slows the stage at the 77 mV/ns of the trip-point pull, and the
wiring on SG lowers the coupled share of the cathode step. With the sense as first
drawn (70 fF coupling MIM, one keeper unit) the trip point was 473.2, 459.4 and
504.7 mV and the release point 98.1, 97.2 and 94.6 mV at tt, slow and fast. The
stacked keeper, the 121 fF coupling MIM and the wider XMI1N brought both into their
bands, with little margin at fast. The keeper is now three 0.3 um devices and the zero
switch 1.5 um with a 1.05 um dummy, for the reasons given in the failure notes on the
sense release and the SG shield and on the zero after a held photon. At fast the worst sustained stress was on the reset's
XMQBP1 (QB to RESB, 3.708 V) before the latch inputs got keepers and shielded tracks,
and on the redrawn reset it is on the sense's clear node (XMZCLR, 3.637 V), still over 3.6 V. The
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
and the well, which the schematic joins directly. It also keeps the sense's dummy
PMOS, which netgen drops, so the dummies are in ``spice/sense.spice``. ``layout/klayout_lvs.py``
therefore compares against a copy of the schematic in ``build/klayout_lvs/CELL.cdl`` that
drops the comments, writes transistors as M lines and MIMs as C lines, puts each PMOS
bulk on its well, and adds the ntap1 of each rail. The rails are the one thing that the
copy still takes from the drawing script. Against that copy all three blocks print
"Comparison mode: PASS (netlists match)".
