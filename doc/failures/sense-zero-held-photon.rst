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

A 3 um switch XMAZ with a 2.1 um dummy XMAZD, in the same ratio as before, settles SG
three times faster. In a scratch run of the same deck with these two widths the reset
after the held photon ended with 16.9 mV of error and the held photon's own reset with
2.6 mV (24.2 mV before). But the wider switch and dummy also leaked SG upward through
the 20 us of the armed bench at fast, whose trip point rose to 506.9 mV, over its
500 mV, and their load on SG lowered the release point at ss_cold_hv to 91.9 mV.
Scratch runs of the extracted netlists with other widths gave these figures.

================  ==============  ===============  ================
XMAZ and XMAZD    zero, ss_cold_  armed trip,      release,
                  low_vex2 (mV)   fast (mV)        ss_cold_hv (mV)
================  ==============  ===============  ================
1 and 0.7 um      34.6
1.5 and 1.05 um   27.9            491.0            102.0
2 and 1.4 um      23.2            491.4            97.2
2 and 0.7 um      23.3            483.3            111.3
3 and 2.1 um      16.9 to 18.6    506.9            91.9
================  ==============  ===============  ================

With a 0.7 um dummy on a 2 um switch the 77 mV/ns trip at fast rose to 516.7 mV, since
the dummy no longer takes back the switch's charge when it opens. XMAZ is now 1.5 um
and XMAZD 1.05 um, which meets all three rows with little margin.
