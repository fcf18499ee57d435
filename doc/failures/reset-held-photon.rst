Reset: a photon in the reset pulse quenched only after the pulse ends
=====================================================================

A photon that fires after the reset has lifted the cathode across breakdown is held
near VDDH by the reset PMOS, whose 170 Ohm beats R_S, while RST_H keeps the sense cleared
and the quench off. Nothing detects the avalanche until RST_H falls, about 4.5 ns after
the cathode is back, and the cathode reaches 0.1 V under breakdown 1.5 to 2.1 ns after
that. The window bench timed such a photon from RST_H falling, so its rows passed. Timed
from its own avalanche, as the specification's quench time is, the worst takes 6.29,
7.73 and 5.83 ns at tt, slow and fast (window bench, signoff sim on the extracted
blocks), against 2.5 ns, and carries 6.8, 5.3 and 8.6 pC. The window bench now times
every firing from its avalanche (window_quench_avalanche, with window_held_judged
counting the held photons it timed), and the row stands in signoff/pending.

The cause is that the zero of SG needs about 2 ns with the cathode at VDDH, and while its
switch ties SG to the zero node and the clear holds SX the sense is blind, so the pulse
cannot end, or the reset PMOS let go, without a second way to see a photon during the
zero. Three attempts at that are recorded in doc/attempts/held-quench-1.rst to -3.rst.
Each met the row on the schematic at the three corners but, on the drawn blocks, lost or
missed a photon that fired in the last nanosecond of the pulse at one or more crossings,
so none was kept. Not fixed yet.

The photon held by the arming reset has the same cause. The arming reset keeps the reset
PMOS on for its whole 20 to 75 ns, and none of the three attempts changed that.
