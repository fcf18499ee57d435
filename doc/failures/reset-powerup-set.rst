Reset: shifter latch powered up set and held an avalanche
=========================================================

A count run at slow, whose EN stayed low from power-up to 60 ns, showed the
channel holding an avalanche from 40 ns to 64 ns and then giving a PULSE for it
after EN rose. The hv set-reset latch of the lv-to-hv shifter is driven only by
edge pulses of RST, and it had powered up set. RST_H was high from the supply ramp
on, so the reset PMOS held the cathode 0.14 V below VDDH, above breakdown, and the
photon at 40 ns started an avalanche that nothing quenched until the first falling
edge of RST. That is about 1 mA from VDDH for as long as EN stays low.

The fix is a level clear: a two-high hv NMOS stack on RESB, gated by the inverted
RST and by Q, pulls the reset side down while RST is low and the latch is still set,
and draws nothing once Q has fallen. It costs about 0.05 ns on each RST_H edge
(0.93 and 0.94 ns at slow in the frontend bench). The count bench now fires a photon
at 10 ns, before EN has ever been high, and counts no pulse for it.
