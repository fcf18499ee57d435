Sense: release point lowered by the SG shield
=============================================

Before the sense was changed here, its SG riser from the coupling MIM crossed the
channel on Metal4 over every Metal3 track, SX among them, which gave SG 0.71 fF to SX.
Once the riser went up on the plate's Metal5 over a VSS strip on Metal4, SG kept
0.29 fF to SX (extracted netlists of the fast frontend runs). The coupling to SX had
been lifting SG by about 10 mV whenever the stage had tripped, which worked against
the keeper. Without it the stage holds on longer on the way back, and the release
point at 1.5 mV/ns fell from 103.2 to 94.8 mV at fast and from 109.6 to 103.4 mV at
tt, with the half-width keeper (frontend bench, extracted front end). The static
release fell by about 6 mV as well.

The 77 mV/ns trip point at fast sits at 494 mV, so nothing that raises both points
can be used, and the keeper is the only part that moves the release alone. Scratch
runs of the fast frontend deck on the extracted netlist with the keeper stack
narrowed gave these figures (zero switch 3 um at the time).

==========================  ============  ==========
Keeper XMKS1, XMKS2, XMKON  release (mV)  trip (mV)
==========================  ============  ==========
0.75 um each                94.8          494.2
0.5, 0.5 and 0.75 um        98.7          494.0
0.4 um each                 101.2         492.9
0.3 um each                 102.9         492.6
==========================  ============  ==========

The keeper is now three 0.3 um devices. What hysteresis is left comes mostly from the
stage itself, and the release at 1.5 mV/ns stays close to its 100 mV limit at the
corners with VDDH at 3.6 V.
