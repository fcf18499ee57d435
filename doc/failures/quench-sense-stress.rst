Quench: sense PMOS overstressed through the hold-off
=====================================================

The quench NMOS took the cathode all the way to VSS. The coupling MIM carries about
0.8 of every cathode step onto SG, so SG sat 0.35 to 0.61 V below VSS for the whole
hold-off, with 3.54 V across the sense PMOS at tt and 3.61 V at slow. The frontend
bench of the first circuit printed only the peak of a fixed list of node pairs, and
that peak came from a short edge at power-up, so the sustained level was missed.

A diode-connected hv NMOS (12 um, L 0.6 um) now sits under the quench NMOS, so the
cathode stops about a threshold above VSS and SG stays above VSS. We did not clamp
SG, because a clamp would clip charge from SG on every count and the zero would have
to restore it in each reset. The quench time moved from 0.63 to 0.74 ns at tt and from
0.75 to 0.88 ns at slow (frontend bench of the first circuit, schematic). A quench
NMOS of 8 um with a 16 um diode gave the same times, so the smaller pair was kept.
Over the first photon and its reset in the whole-channel frontend bench, the cathode
now stops at 0.62 V at tt, and the worst level held for more than 1 ns is 3.34 V at tt
and 3.06 V at slow, on the reset block and no longer on the sense (schematic). At fast
and at the crossing of slow with VDDH 3.6 V it is 3.64 and 3.65 V, set by the cathode
standing above VDDH after the reset PMOS turns off.
