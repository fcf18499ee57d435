Reset: held charge over 10 pC at the low-VDDH crossings
=======================================================

A photon that fires in a reset avalanches through the reset PMOS at V_EX / R_S, 2 mA
with 2.0 V of excess bias, until the pulse ends and the quench takes over. The window
bench's worst point carried 10.68 pC at ss, -20 C, 1.08 V, VDDH 3.0 V and 10.37 pC at
ff, 85 C, 1.08 V, VDDH 3.0 V (both with 2.0 V of excess bias, front end extracted),
against 10 pC. At tt and fast it is 7.0 and 8.8 pC. W_RST comes from an rppd and MIM
timer in the control and is 4.17 ns at slow against 2.29 ns at fast. The held
avalanche then runs on for up to 2.5 ns after RST_H falls, until the reset PMOS is off
and the sense has tripped, so the 10.68 pC is about 5.3 ns at 2 mA.

Not fixed yet. W_RST must come down by about 0.4 ns at slow while staying above about
2 ns at fast, where the zero needs it, or the tail after RST_H falls must shrink (see
"Window: a photon held early in the reset quenched late at ss and -20 C"). A 12%
shorter timer resistor would leave about 2.0 ns at fast. The arming reset, which holds a photon for 20 to 75 ns,
is not bounded either, and needs the blind phase of the plan.
