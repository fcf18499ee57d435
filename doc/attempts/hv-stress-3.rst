hv stress, attempt 3: larger reset dummy with its drivers at VDDL
=================================================================

Row: hv_stress (frontend.stress_v, at most 3.6 V), open at fast, where VDDH is 3.6 V.

Change: the reset dummy grown to 14 um, its drivers pulling low to VDDL instead of VSS
so that no driver sees the whole rail, and a faster hold turn-off.

Run: the same cut frontend stimulus at fast on the schematic (scratch deck outside CI),
stress from tinquell.stress, and an AC run of the two dummies alone at tt for their
load on the cathode.

Result: the cathode held 3.5992 V and ended 9.5 mV below VDDH, inside the row. Other
devices stayed over it for more than 1 ns: 3.6027 V between VDDH and CLR on the sense's
zero switch, 3.6017 V on the reset latch's Q and 3.6003 to 3.6005 V on DETB_H in the
sense and quench. With their gates low the two dummies are on while the channel is armed
and put about 63 fF on the cathode at rest, more than the 60 fF that the whole cathode
load may have. Not adopted.

Why the row is out of reach: at fast VDDH is 3.6 V, which is the row's limit itself. A
device with one terminal at VDDH and another at VSS sits at the limit whenever the
channel is at rest, so any settling tail above VDDH or below VSS that lasts more than
1 ns fails the row, on the cathode and on every hv node that switches in the reset. The
best figures are 3.644 V on the schematic and 3.708 V with quench, sense and reset
extracted (the reset latch's XMQBP1, QB to RESB). The attempts above are also described
in the failure note "Reset: cathode above VDDH after the reset".
