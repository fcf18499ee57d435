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

With the kick dummy and the weaker hold the window bench gives 10.10 pC at
ff_hot_low_vex2 and 10.45 pC at ss_cold_low_vex2 (blocks extracted). A shorter tail was
tried in the reset block: at the end of the pulse an NMOS (3 um) pulled PD2 down from
RSTB_H, two stages ahead of PD1, and XMOBP and XMOBN were widened to 3 and 1.5 um.
PGATE then reached VDDH/2 1.62 ns after RST fell at slow instead of 1.85 ns, and the
held charge fell to 9.82 pC at ff_hot_low_vex2 and 10.22 pC at ss_cold_low_vex2. But
the reset PMOS then turned off 0.24 ns sooner after RST_H fell, closer to the moment
the sense's zero switch opens, and the zero moved with it: the release point at 1.5 mV/ns fell from 112.1 to 98.8 mV
at fast, under its 100 mV, and the set edge of RST_H slowed by 0.06 ns at slow. The
change was taken out. A shorter tail needs the zero switch to open earlier as well, for
example from RSTB_H, and the last 0.2 to 0.45 pC can also come from W_RST at slow, which
still runs 4.17 ns against 2.29 ns at fast.
