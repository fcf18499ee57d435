Sense layout: trip and release points moved by the wiring
=========================================================

Once the sense was drawn, the wiring on SX (6.3 fF) and SG (6.4 fF) moved both points
of the stage. The frontend bench of signoff/tinquell.toml (quench, sense and reset
extracted, one ``signoff sim`` at each corner) gave these figures, against 424, 410 and
449 mV of trip and 116, 112 and 113 mV of release on the schematic.

=============  ======  ======  ======  ===========
Figure (mV)    tt      slow    fast    limit
=============  ======  ======  ======  ===========
trip_mv        473.2   459.4   504.7   300 to 500
release_mv     98.1    97.2    94.6    100 to 200
=============  ======  ======  ======  ===========

The static trip point of the schematic was about 0.2 V of cathode fall, so most of the
trip point at 77 mV/ns is the delay of the stage, which the load on SX lengthened. The release is close to a static point, and the third sense
unit that joins once tripped held the stage until the cathode was within 100 mV of
VDDH.

The keeper is now two sense units in series (XMKS1 and XMKS2), about half a unit. To
bring the trip point back down, the coupling MIM XCC is 121 fF instead of 70 fF (9 um
square) and the first inverter's NMOS XMI1N is 4.8 um wide instead of 1.2 um, which
lowers the level at which SX turns DETB_H over. Each step was run on the extracted
blocks (frontend bench, and the armed bench for its trip point after 20 us armed).

========================  ======  =========  ============  =========  ============
Sense                     Corner  trip_mv    release_mv    zero_mv    armed trip
========================  ======  =========  ============  =========  ============
70 fF, one keeper unit    tt      473.2      98.1          8.3
70 fF, stacked keeper     tt      490.1      129.1         8.9
as above, XMI1N 2.4 um    tt      484.3      121.1         8.7
96 fF, XMI1N 2.4 um       tt      469.2      120.2         13.5
96 fF, XMI1N 2.4 um       fast    501.8      118.9         13.5
121 fF, XMI1N 2.4 um      tt      460.0      121.0         18.8
121 fF, XMI1N 2.4 um      slow    447.3      117.1         21.0
121 fF, XMI1N 2.4 um      fast    491.5      120.0         21.4       512.1
150 fF, XMI1N 4.8 um      fast    489.1      106.7         28.4       457.3
121 fF, XMI1N 4.8 um      tt      468.6      108.7         17.7       451.1
121 fF, XMI1N 4.8 um      slow    458.8      106.8         20.2       431.7
121 fF, XMI1N 4.8 um      fast    498.2      105.1         19.4       466.4
========================  ======  =========  ============  =========  ============

The last three lines are the design now. A larger MIM lowers the trip point by little and
raises the zero error. The wider
XMI1N rescued the armed trip point at fast but lowered the release point and did not
help the first pull. The trip point at fast keeps only 1.8 mV of margin and the
release point 5 to 9 mV, far from the 400 to 450 mV and 120 to 150 mV that we aimed
for, so the two rows stay close to their limits.

On the schematic the sense now trips at 441.4, 430.9 and 463.2 mV and releases at
125.6, 121.6 and 123.2 mV at tt, slow and fast, but its zero error is 37 to 39 mV there,
over its 30 mV row, against 17.7 to 20.2 mV on the extracted blocks.
