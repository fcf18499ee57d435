Ramp: threshold inverter out of band at the passive crossings
===============================================================

The threshold inverter's V_M balanced its supply slope against process and
temperature only where the locked corners pair them. Run at ss, -20 C, 1.32 V
with the MIM high, it rose 14.9% and every code came out 25.4 to 26.7% long
(code 1 at 2007.1 ns), and at ff, 85 C, 1.08 V it fell 14%. A threshold that
follows VDDL moves 10% with the supply whatever the process and temperature, so
the worst crossing becomes 1.10 x 1.10 = 1.21 with the MIM.

The threshold is now 3/8 of VDDL from eight equal rhigh units. Our first try
compared the ramp with it in a two-stage PMOS-input comparator on 2 uA. At
code 15 the ramp rises only 4.2 mV/ns, and the comparator's first stage must
lift its output by a threshold from the rail before the second stage moves, so
DONE came 9.7 ns after the crossing at tt (code15_ns = 116.19 in the holdoff
run at tt, a fit of B = 10.6 ns). Four times the current, smaller devices and a
resistive clamp on the first stage still left 4.6 ns.

We went back to an inverter, which draws its crowbar current only while the
ramp passes its threshold, and set its threshold with a servo. The servo, a
single-stage OTA on IREF, sets the header gate of a self-biased replica so that
the replica sits at V_TH. The two inverters of the detector are headed copies
of that replica, so each switches at V_TH. In the holdoff runs every code now
stays inside its band at the four passive crossings (worst code 15 at
131.6 ns against 133.333 ns at ff, 85 C, 1.32 V with the MIM high, and code 1
at 1280.8 ns against 1200 ns at ss, -20 C, 1.08 V with the MIM low), all on the
schematic. At tt the fit of codes 1 and 15 to A/N + B gives B = 2.8 ns, against
1.3 ns for the old inverter, so code 15 is 1.8% long at tt and the fixed delay
stays an open item.

The servo's loop gain was checked in a scratch AC run outside CI (the loop
broken at the header gate): 25 dB at DC and 1.9 MHz unity gain at tt, 15 dB and
0.47 MHz at ff, 85 C, 32 dB and 5.3 MHz at ss, -20 C, with 83 to 99 degrees of
phase margin. The finite gain leaves the replica 2.6 to 3.7 mV above V_TH.
