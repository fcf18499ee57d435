Reset: hold PMOS fighting the quench
====================================

The hold PMOS stays on for 3.5 to 4.2 ns after RST_H falls, so that it takes up the
charge that the reset PMOS leaves on the cathode. An avalanche in that window (a photon
held by the reset, an afterpulse or a dark count) met a quench pulling against a
2.2 kOhm pull-up. At ff, 85 C, VDDL 1.08 V, VDDH 3.0 V and 2.0 V of excess bias the
cathode stalled at 1.21 V, above the 1.0 V breakdown, and at code 0 the next reset came
before the hold let go, so the SPAD was never quenched.

The last stage of the hold driver is now a NAND of the delayed RST_H and DETB_H, so the
hold lets go as soon as the sense trips. The reset block has a DETB_H port for it. The
DETB_H transistor sits on top of the NMOS stack: in the other order the middle node
floated with both transistors off and the falling DETB_H pulled it under VSS, which put
3.89 V across the lower transistor for more than 1 ns at fast. The window bench sweeps a
second photon across the reset and the 5 ns after it and holds every firing to 2.5 ns
from the firing (or from RST_H falling, for a photon held by the reset) to 0.1 V under
breakdown.
