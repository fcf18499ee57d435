Ramp: C_R not empty after the shortest DET-low time
===================================================

In the first version the discharge switch was driven from DET alone. The
holdoff bench keeps DET high for 140 ns at code 15, well past DONE, so C_R went
on charging towards the compliance of the mirror. A 2 ns DET-low gap then left
a few millivolts on it, and the second hold-off came out short: repeat_ns was
109.88 ns against code15_ns = 111.11 ns at tt, and 110.94 ns against 116.14 ns
at slow, where the switch is weakest and C_R is largest.

A wider switch would have pushed the leakage at 85 C past 1% of I_LSB. We first
drove the 3 um switch from NAND(DET, not DONE), so that it also closed at DONE.
That fixed repeat_ns at tt and slow, but at fast the hard discharge at DONE
kicked the mirror's gate line and ngspice stopped with "timestep too small" on
node iref at codes 1, 4 and 13. The switch is now split: 2.5 um driven by DETB
as before, and a 0.5 um NMOS driven by DONE, which empties C_R in a few
nanoseconds once DONE has risen. DONE holds itself through its own gate until
DET falls. repeat_ns now equals code15_ns within 0.1% at tt, slow and fast
(107.13 against 107.18 ns at tt).
