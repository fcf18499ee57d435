Sense: zero error after a held photon at ss, -20 C, VDDH 3.0 V, V_EX 2.0 V
==========================================================================

At the crossing ss_cold_low_vex2 the frontend bench gave a zero error of 34.6 mV, over
its 30 mV row (extracted front end). The worst reset was the one after the held
photon. That photon fires while the reset PMOS is on and holds the cathode at 2.71 V,
0.29 V under VDDH, so the zero of that reset is taken with the cathode low. When the
cathode later returns to VDDH, SG sits about 0.24 V above its level. The next reset
must remove that step through the zero switch, whose 1 um device is about 12 kOhm at
ss and -20 C. With about 140 fF on SG the time constant was 1.7 ns, and 4.5 ns of
closed switch left SG 16 mV above the zero node, which itself had been pulled 18 mV
above the replica by the charge that SG dumped into it.

The switch XMAZ is now 3 um and its dummy XMAZD 2.1 um, in the same ratio as before,
so that SG settles three times faster. In a scratch run of the same deck with these
two widths the reset after the held photon ended with 16.9 mV of error and the held
photon's own reset with 2.6 mV (24.2 mV before). A 1.5 um switch left 25.8 mV.
