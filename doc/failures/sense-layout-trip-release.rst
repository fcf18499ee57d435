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

The trip point at 77 mV/ns is mostly the delay of the stage after its static trip, so
the load on SX raised it. The release is close to a static point, and the third sense
unit that joins once tripped held the stage until the cathode was within 100 mV of
VDDH. A larger coupling MIM alone would have lowered both points together.

The fix has three parts, each tried on its own at tt on the extracted blocks. The
keeper is now two sense units in series (XMKS1 and XMKS2), about half a unit, which
raised the release point from 98.1 to 129.1 mV and the trip point from 473.2 to 490.1 mV.
XMI1N is 2.4 um wide instead of 1.2 um, which lowered the SX threshold and took the trip
point to 484.3 mV (release 121.1 mV). The coupling MIM XCC is 121 fF instead of 70 fF
(9 um square), which took the trip point to 460.0 mV and left the release at 121.0 mV.
A 96 fF MIM had given 469.2 mV at tt and 501.8 mV at fast. The zero error grows with
the MIM, from 8.7 mV to 18.8 mV at tt.

=============  ======  ======  ======  ===========
Figure         tt      slow    fast    limit
=============  ======  ======  ======  ===========
trip_mv        460.0   447.3   491.5   300 to 500
release_mv     121.0   117.1   120.0   100 to 200
zero_mv        18.8    21.0    21.4    30
=============  ======  ======  ======  ===========

The trip point at fast keeps only 8.5 mV of margin, above the 400 to 450 mV that we
aimed for.
